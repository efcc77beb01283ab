* amp_dc: DC gain of the inverter amplifiers against output level, rail to rail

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

        * gain over the output range where it is 1 or more, for the model
        let lo = x_op - 150m
        let hi = x_op + 150m
        dc vx$side$amp $&lo $&hi 50u
        let gain = abs(deriv(v(y$side$amp)))
        meas dc x_high when gain=1 rise=1
        meas dc x_low when gain=1 fall=last
        meas dc y_high find v(y$side$amp) at=$&x_high
        meas dc y_low find v(y$side$amp) at=$&x_low
        let span_low_v = y_low
        let span_high_v = y_high
        print span_low_v span_high_v

        * 17 levels over that span
        let k = 0
        while k < 17
          let level = span_low_v + k*(span_high_v - span_low_v)/16
          meas dc slope_level find gain when v(y$side$amp)=$&level
          let gain_curve_db = 20*log10(slope_level)
          print gain_curve_db
          let k = k + 1
        end

        * rails, where the output stops with the input 0.3 V either side of the trip point
        * This sweep comes last, because the vectors above belong to the previous plot.
        dc vx$side$amp 0.3 1.0 5m
        meas dc y_top max v(y$side$amp)
        meas dc y_bottom min v(y$side$amp)
        let rail_low_v = y_bottom
        let rail_high_v = y_top
        print rail_low_v rail_high_v
      end
    end
  end
end
.endc
.end
