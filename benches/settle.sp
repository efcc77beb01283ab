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

* edge levels
vmid mid 0 {vdd/2}
vhigh high 0 {0.95*vdd}

* reltol 1e-4 is 100 ppm of the step, the size of the errors read here
.option reltol=1e-5
.save v(y1p) v(y1n) v(phi2e) v(mid) v(high)
.tran 10n {2*period+stretch-50n}

.include settle_measure.spice

* error held when phi2e opens against step size, u - v of 2, 1, 0.5 and 0.25, for the model
* The summing node lets go as phi2e starts to fall, so y1 is read where phi2e would start
* to fall in a normal phase, timed from the unstretched phase 2 inside the reset.
* The full-scale step (u = 1) is read on the run above, which is still the current plot.
.control
foreach u 1 0 -0.5 -0.75
  if $u ne 1
    let vp = 0.9 + 0.4*($u)
    let vn = 0.9 - 0.4*($u)
    alter vinp = $&vp
    alter vinn = $&vn
    run
  end
  let y1 = v(y1p) - v(y1n)
  let unset = -1
  let t_normal = unset
  let t_normal_open = unset
  let t_phase = unset
  meas tran t_normal when v(phi2e)=v(mid) rise=1 td=600n
  meas tran t_normal_open when v(phi2e)=v(high) fall=1 td=600n
  meas tran t_phase when v(phi2e)=v(mid) rise=1 td=1100n
  if t_normal lt 0 or t_normal_open lt t_normal or t_phase lt t_normal_open
    echo "error: settle found no normal phase 2 ahead of the stretched one"
  end
  let t_before = t_phase - 10n
  let t_final = t_phase + 2.9u
  let t_window = t_phase + (t_normal_open - t_normal)
  meas tran y1_start find y1 at=$&t_before
  meas tran y1_final find y1 at=$&t_final
  meas tran y1_window find y1 at=$&t_window
  let settle_size = 1 + ($u)
  let settle_size_ppm = 1e6*(y1_window - y1_final)/(y1_final - y1_start)
  let settle_held_ns = 1e9*(t_normal_open - t_normal)
  print settle_size settle_size_ppm settle_held_ns
end
.endc
.end
