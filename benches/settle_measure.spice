* Settling of y1 from the phi2e rise after 1.1 us

.control
run
let y1 = v(y1p) - v(y1n)

* phase start, start level and final level
meas tran t_phase when v(phi2e)=v(mid) rise=1 td=1100n
let t_before = t_phase - 10n
let t_final = t_phase + 2.9u
meas tran y1_start find y1 at=$&t_before
meas tran y1_final find y1 at=$&t_final

* last entry into the 0.1 % band around the final level
let band = 1e-3*abs(y1_final - y1_start)
let miss = abs(y1 - y1_final) - band
meas tran t_settled when miss=0 cross=last
let settle_ns = 1e9*(t_settled - t_phase)
print settle_ns

* settled step, for the model's first-integrator gain
let settle_step_v = y1_final - y1_start
print settle_step_v

* waveform for the datasheet plot
set numdgt=8
wrdata settle_wave.txt y1 v(phi2e)
.endc
