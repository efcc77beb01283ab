* Settling of y1 in each held phase 2 of settle_steps.spice

.control
* reltol 1e-4 between the steps and 1e-5 through each step's window
option reltol=1e-4
stop when v(fine) > 0.5
run
repeat 8
  delete all
  option reltol=1e-5
  stop when v(fine) < 0.5
  resume
  delete all
  option reltol=1e-4
  stop when v(fine) > 0.5
  resume
end

let y1 = v(y1p) - v(y1n)
let period = 625n
let unset = -1
let fall_v = 0
let rise_v = 0
let count = 0
while count < 8
  let count = count + 1

  * held phase and the normal phase 2 before it
  let t_hold = unset
  let t_phase = unset
  let t_normal = unset
  let t_normal_open = unset
  meas tran t_hold when v(keep)=v(mid) fall=$&count
  let t_search = t_hold - period/2
  meas tran t_phase when v(phi2e)=v(mid) rise=1 td=$&t_search
  let t_search = t_hold - 1.5*period
  meas tran t_normal when v(phi2e)=v(mid) rise=1 td=$&t_search
  meas tran t_normal_open when v(phi2e)=v(high) fall=1 td=$&t_search
  if t_hold lt 0 or t_normal lt 0 or t_normal_open lt t_normal or t_phase lt t_normal_open or t_hold lt t_phase
    echo "error: settle found no held phase 2 after a normal one"
  end

  * step size u - v, from the source and the decision
  let t_sampled = t_phase - period/4
  meas tran u_step find v(u) at=$&t_sampled
  meas tran d_level find v(ds) at=$&t_phase
  let v_step = 2*(d_level gt v(mid)[0]) - 1
  let settle_size = u_step - v_step

  * start level, final level and the level where a normal phi2e starts to fall
  let t_before = t_phase - 10n
  let t_final = t_phase + 2.05u
  let t_window = t_phase + (t_normal_open - t_normal)
  meas tran y1_start find y1 at=$&t_before
  meas tran y1_final find y1 at=$&t_final
  meas tran y1_window find y1 at=$&t_window
  let settle_size_ppm = 1e6*(y1_window - y1_final)/(y1_final - y1_start)
  print settle_size settle_size_ppm

  * full-scale steps: last entry into the 0.1 % band, and the settled step
  if abs(settle_size) gt 1.5
    let band = 1e-3*abs(y1_final - y1_start)
    let miss = abs(y1 - y1_final) - band
    let t_settled = unset
    meas tran t_settled when miss=0 cross=last from=$&t_phase to=$&t_final
    let settle_ns = 1e9*(t_settled - t_phase)
    let y1_cm = (v(y1p) + v(y1n))/2
    meas tran settle_cm_v find y1_cm at=$&t_before
    print settle_ns
    if settle_size lt 0
      let fall_v = y1_final - y1_start
    else
      let rise_v = y1_final - y1_start
    end
  end
end

* settled full-scale step for the model's gain, mean of both signs
if fall_v ge 0 or rise_v le 0
  echo "error: settle found no full-scale step of each sign"
end
let settle_step_v = (rise_v - fall_v)/2
print settle_step_v

* waveform for the datasheet plot
set numdgt=8
wrdata settle_wave.txt y1 v(phi2e) v(keep)
.endc
