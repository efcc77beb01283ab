* settle: first-integrator settling of a full-scale step, final value from a stretched phi2

.param period=625n stretch=3u
.include int1_fixture.spice
.include phases_fixture.spice

* clock rising at T/2; the phi2 after the reset lasts 3 us so the output stops moving
vclk clks 0 pwl(0 0 {period/2} 0 {period/2+1n} {vdd} {period} {vdd} {period+1n} 0
+ {1.5*period} 0 {1.5*period+1n} {vdd} {2*period} {vdd} {2*period+1n} 0
+ {2*period+stretch} 0 {2*period+stretch+1n} {vdd})
vrst rsts 0 pwl(0 {vdd} {1.5*period+50n} {vdd} {1.5*period+51n} 0)

* full-scale input against v = -1, the largest step: 0.4 V differential
vd ds 0 0
vinp vinps 0 1.3
vinn vinns 0 0.5
vrp vrps 0 1.3
vrn vrns 0 0.5

* half-supply level for edge times
vmid mid 0 {vdd/2}

.option reltol=1e-4
.save v(y1p) v(y1n) v(phi2e) v(mid)
.tran 10n {2*period+stretch-50n}

.include settle_measure.spice

* error left at the phi2e window against step size, u - v of 1, 0.5 and 0.25, for the model
.control
foreach u 0 -0.5 -0.75
  let vp = 0.9 + 0.4*($u)
  let vn = 0.9 - 0.4*($u)
  alter vinp = $&vp
  alter vinn = $&vn
  run
  let y1 = v(y1p) - v(y1n)
  meas tran t_phase when v(phi2e)=v(mid) rise=1 td=1100n
  let t_before = t_phase - 10n
  let t_final = t_phase + 2.9u
  let t_window = t_phase + 285n
  meas tran y1_start find y1 at=$&t_before
  meas tran y1_final find y1 at=$&t_final
  meas tran y1_window find y1 at=$&t_window
  let settle_size = 1 + ($u)
  let settle_size_ppm = 1e6*(y1_window - y1_final)/(y1_final - y1_start)
  print settle_size settle_size_ppm
end
.endc
.end
