* int1_settle: first-integrator settling from the operating state, phases from the bench

.param period=625n lead=3n gap=7n
.include int1_fixture.spice
.include settle_steps.spice

* phases through kit buffers, with a lead and gap near the generator's own (3.0 to 3.9 ns
* and 6.5 to 8.3 ns over the corners). The phase generator is not drawn, so this deck
* holds the drawn integrator alone.
vp1 p1s 0 pulse(0 {vdd} {period/2+gap} 1n 1n {period/2-gap-1n} {period})
vp1e p1es 0 pulse(0 {vdd} {period/2+gap} 1n 1n {period/2-gap-lead-1n} {period})
vp2 p2s 0 pulse(0 {vdd} {gap} 1n 1n {period/2-gap-1n} {period})
vp2e p2es 0 pulse(0 {vdd} {gap} 1n 1n {period/2-gap-lead-1n} {period})

* phi1 family held low and phi2 family held high while keep is low
xkeepb keep 0 0 vbench vbench keepb sky130_fd_sc_hd__inv_1
xg1 p1s keep 0 0 vbench vbench g1 sky130_fd_sc_hd__and2_1
xg1e p1es keep 0 0 vbench vbench g1e sky130_fd_sc_hd__and2_1
xg2 p2s keepb 0 0 vbench vbench g2 sky130_fd_sc_hd__or2_1
xg2e p2es keepb 0 0 vbench vbench g2e sky130_fd_sc_hd__or2_1
xbp1 g1 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_4
xbp1b g1 0 0 vbench vbench phi1b sky130_fd_sc_hd__inv_4
xbp1e g1e 0 0 vbench vbench phi1e sky130_fd_sc_hd__buf_4
xbp1eb g1e 0 0 vbench vbench phi1eb sky130_fd_sc_hd__inv_4
xbp2 g2 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_4
xbp2b g2 0 0 vbench vbench phi2b sky130_fd_sc_hd__inv_4
xbp2e g2e 0 0 vbench vbench phi2e sky130_fd_sc_hd__buf_4
xbp2eb g2e 0 0 vbench vbench phi2eb sky130_fd_sc_hd__inv_4

.save v(y1p) v(y1n) v(phi2e) v(mid) v(high) v(keep) v(u) v(ds) v(fine)
.tran 10n {tend}

.include settle_measure.spice
.end
