* amp_noise: input-referred noise of the first amplifier at 0.9 V out

vdd vdd 0 {vdd}

* summing nodes held by the bench, p side carries the noise input
vxp xp 0 dc 0.6 ac 1
vxn xn 0 dc 0.6
xa1 xp xn yp yn vb vdd 0 prindel_amp1
cyp yp 0 2.2p
cyn yn 0 2.2p

.control
set ylevel = 0.9

* each side's input for 0.9 V out, found twice since the sides share VH and VL
foreach pass 1 2
  foreach side p n
    dc vx$side 0.3 1.0 0.5m
    meas dc xcoarse when v(y$side)=$ylevel
    let lo = xcoarse - 5m
    let hi = xcoarse + 5m
    dc vx$side $&lo $&hi 10u
    meas dc x_op when v(y$side)=$ylevel
    alter vx$side = $&x_op
  end
end

* in-band noise, 24 Hz to 8 kHz, flicker included
noise v(yp,yn) vxp dec 50 24 8k
let noise_inband_uv = 1e6*inoise_total
print noise_inband_uv

* white level above the flicker corner, from the spectrum plot made before the totals
noise v(yp,yn) vxp dec 10 1meg 2meg
setplot previous
let noise_white_nv = 1e9*inoise_spectrum[0]
print noise_white_nv
.endc
.end
