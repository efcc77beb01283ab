* settle: first-integrator settling from the operating state, both full-scale steps

.param period=625n
.include int1_fixture.spice
.include phases_fixture.spice
.include settle_steps.spice

* clock rising at T/2, each rising edge of a held phase 2 masked by a kit gate
vclk clkp 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
xmask clkp keep 0 0 vbench vbench clks sky130_fd_sc_hd__and2_1

* The measurement tightens reltol to 1e-5 through each step, because 1e-4 is 100 ppm of
* the step, the size of the errors read here.
.save v(y1p) v(y1n) v(phi2e) v(mid) v(high) v(keep) v(u) v(ds) v(fine)
.tran 10n {tend}

.include settle_measure.spice
.end
