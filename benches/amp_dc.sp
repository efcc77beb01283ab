* amp_dc: DC gain of the inverter amplifiers against output level

vdd vdd 0 {vdd}

* first amplifier, summing nodes held by the bench
vxp1 xp1 0 dc 0.6
vxn1 xn1 0 dc 0.6
xa1 xp1 xn1 yp1 yn1 vb1 vdd 0 prindel_amp1
cyp1 yp1 0 2.2p
cyn1 yn1 0 2.2p

* second amplifier
vxp2 xp2 0 dc 0.6
vxn2 xn2 0 dc 0.6
xa2 xp2 xn2 yp2 yn2 vb2 vdd 0 prindel_amp2
cyp2 yp2 0 0.8p
cyn2 yn2 0 0.8p

.control
set ylevel = 0.9
foreach amp 1 2
  op
  let vbop = v(vb$amp)
  print vbop
  set vbias = $&vbop

  * each side's input for 0.9 V out, found twice since the sides share VH and VL
  foreach pass 1 2
    foreach side p n
      dc vx$side$amp 0.3 1.0 0.5m
      meas dc xcoarse when v(y$side$amp)=$ylevel
      let lo = xcoarse - 5m
      let hi = xcoarse + 5m
      dc vx$side$amp $&lo $&hi 10u
      meas dc x_op when v(y$side$amp)=$ylevel
      alter vx$side$amp = $&x_op

      * on the second pass, gain at 0.9 V and its lowest value over 0.9 +- 0.3 V
      if $pass = 2
        let slope = deriv(v(y$side$amp))
        meas dc slope_op find slope when v(y$side$amp)=$ylevel
        meas dc x_top when v(y$side$amp)=1.2
        meas dc x_bottom when v(y$side$amp)=0.6
        meas dc slope_flat max slope from=$&x_top to=$&x_bottom
        let gain_db = 20*log10(abs(slope_op))
        let gain_swing_db = 20*log10(abs(slope_flat))
        let x_op_mv = 1000*(x_op - $vbias)
        print gain_db gain_swing_db x_op_mv

        * gain at each output level, for the model
        foreach level 0.6 0.7 0.8 0.9 1.0 1.1 1.2
          meas dc slope_level find slope when v(y$side$amp)=$level
          let gain_curve_db = 20*log10(abs(slope_level))
          print gain_curve_db
        end
      end
    end
  end
end
.endc
.end
