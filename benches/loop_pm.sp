* loop_pm: phase margin of each integrator in its integration phase

* The loop is broken at each amplifier's summing-node port by a zero-volt
* injection source, with the integrator's phi2 network rebuilt around it:
* sampling and DAC capacitors on their closed switches to the references,
* the feedback capacitor, and both common-mode capacitors of each input.

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* references through 200 Ohm
vrp vrps 0 1.3
vrn vrns 0 0.5
rrp vrps vrefp 200
rrn vrns vrefn 200

* summing-node DC set by 1 GH inductors, at the input that gives 0.9 V out
vset1 xset1 0 dc 0.6
vset2 xset2 0 dc 0.6
lsp1 xset1 np1 1G
lsn1 xset1 nn1 1G
lsp2 xset2 np2 1G
lsn2 xset2 nn2 1G

* injection at each break: voltage in series, current into the network side
vip1 gp1 np1 dc 0 ac 0
vin1 gn1 nn1 dc 0 ac 0
iip1 0 np1 dc 0 ac 0
iin1 0 nn1 dc 0 ac 0
vip2 gp2 np2 dc 0 ac 0
vin2 gn2 nn2 dc 0 ac 0
iip2 0 np2 dc 0 ac 0
iin2 0 nn2 dc 0 ac 0

* first integrator in phi2
xa1 gp1 gn1 yp1 yn1 vb1 vdd 0 prindel_amp1
xcs1p ts1p bs1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n ts1n bs1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xts1p ts1p np1 on off vdd 0 prindel_tg
xts1n ts1n nn1 on off vdd 0 prindel_tg
xbs1p bs1p vrefp on off vdd 0 prindel_tg
xbs1n bs1n vrefn on off vdd 0 prindel_tg
xcf1p np1 yp1 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcf1n nn1 yn1 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xrs1p np1 yp1 off on vdd 0 prindel_tg
xrs1n nn1 yn1 off on vdd 0 prindel_tg
xc1pa t1pa b1pa sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xt1pa t1pa np1 on off vdd 0 prindel_tg
xb1pa b1pa yp1 on off vdd 0 prindel_tg
xc1pb t1pb b1pb sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xt1pb t1pb np1 on off vdd 0 prindel_tg
xb1pb b1pb yn1 on off vdd 0 prindel_tg
xc1na t1na b1na sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xt1na t1na nn1 on off vdd 0 prindel_tg
xb1na b1na yn1 on off vdd 0 prindel_tg
xc1nb t1nb b1nb sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xt1nb t1nb nn1 on off vdd 0 prindel_tg
xb1nb b1nb yp1 on off vdd 0 prindel_tg
cw1p np1 0 5f
cw1n nn1 0 5f
cy1p yp1 0 18f
cy1n yn1 0 18f

* second integrator in phi2, sampling plates shorted, DAC plates on the references
xa2 gp2 gn2 yp2 yn2 vb2 vdd 0 prindel_amp2
xcs2p ts2p bs2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n ts2n bs2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xts2p ts2p np2 on off vdd 0 prindel_tg
xts2n ts2n nn2 on off vdd 0 prindel_tg
xss2 bs2p bs2n on off vdd 0 prindel_tg
xcd2p td2p bd2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcd2n td2n bd2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xtd2p td2p np2 on off vdd 0 prindel_tg
xtd2n td2n nn2 on off vdd 0 prindel_tg
xbd2p bd2p vrefp on off vdd 0 prindel_tg
xbd2n bd2n vrefn on off vdd 0 prindel_tg
xcf2p np2 yp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf2n nn2 yn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xrs2p np2 yp2 off on vdd 0 prindel_tg
xrs2n nn2 yn2 off on vdd 0 prindel_tg
xc2pa t2pa b2pa sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xt2pa t2pa np2 on off vdd 0 prindel_tg
xb2pa b2pa yp2 on off vdd 0 prindel_tg
xc2pb t2pb b2pb sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xt2pb t2pb np2 on off vdd 0 prindel_tg
xb2pb b2pb yn2 on off vdd 0 prindel_tg
xc2na t2na b2na sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xt2na t2na nn2 on off vdd 0 prindel_tg
xb2na b2na yn2 on off vdd 0 prindel_tg
xc2nb t2nb b2nb sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xt2nb t2nb nn2 on off vdd 0 prindel_tg
xb2nb b2nb yp2 on off vdd 0 prindel_tg
cw2p np2 0 5f
cw2n nn2 0 5f

* comparator inputs and wire on the second integrator's outputs
cy2p yp2 0 30f
cy2n yn2 0 30f

.control
set ylevel = 0.9

* summing-node level for 0.9 V out, each integrator
foreach k 1 2
  dc vset$k 0.3 1.0 0.5m
  meas dc xcoarse when v(yp$k)=$ylevel
  let lo = xcoarse - 5m
  let hi = xcoarse + 5m
  dc vset$k $&lo $&hi 10u
  meas dc xfine when v(yp$k)=$ylevel
  alter vset$k = $&xfine
end
op
let y_op_mv = 1000*(v(yp1) - 0.9)
print y_op_mv
let y_op_mv = 1000*(v(yp2) - 0.9)
print y_op_mv

* Middlebrook double injection, differential then common mode
foreach k 1 2
  foreach turn 180 0
    if $turn > 90
      set sign = -1
    else
      set sign = 1
    end
    alter vip$k ac = 1
    alter vin$k ac = 1
    alter vin$k acphase = $turn
    ac dec 40 1k 10g
    let tv = -(v(np$k) + $sign*v(nn$k))/(v(gp$k) + $sign*v(gn$k))
    set vplot = $curplot
    alter vip$k ac = 0
    alter vin$k ac = 0
    alter vin$k acphase = 0
    alter iip$k ac = 1
    alter iin$k ac = 1
    alter iin$k acphase = $turn
    ac dec 40 1k 10g
    let iamp = -(i(vip$k) + $sign*i(vin$k))
    let ti = (2 - iamp)/iamp
    alter iip$k ac = 0
    alter iin$k ac = 0
    alter iin$k acphase = 0
    let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac f_unity when loop_db=0 fall=1
    meas ac phase_unity find loop_deg at=$&f_unity
    let pm_deg = 180 + phase_unity
    print f_unity pm_deg
  end
end

* first integrator's output and summing-node noise in the closed loop, for the model
* Only the summing-node noise is held when phi2e opens: Cs1 and the Ccm top plates carry it away.
alter vip1 ac = 1
noise v(yp1,yn1) vip1 dec 20 1k 1g
let loop_noise_uv = 1e6*onoise_total
print loop_noise_uv
noise v(np1,nn1) vip1 dec 20 1k 1g
let loop_node_noise_uv = 1e6*onoise_total
print loop_node_noise_uv
.endc
.end
