* chop_step: first-integrator state lost at one chop transition

.param period=625n gap=7n lead=3n t0=20n
.param wide={period/2-gap-1n}

* Both polarities of y1 run side by side, each with the chopper running and
* held straight. The held pair takes out every change across the gap that is
* not the transition, and the two polarities take out the part of the
* transition that does not follow y1 (the trip-point offset changing sign,
* the switches' charge).

* first integrator around the chopped amplifier
.subckt chop_int1 vinp vinn vrefp vrefn yp yn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ rst rstb dec decb chop vdd vss
xamp ga gb da db vb vdd vss prindel_amp1
xchop xp xn ga gb da db yp yn s sb c cb vdd vss prindel_chop
xclk phi2 phi2b chop rst rstb s sb c cb vdd vss prindel_chopclk

* sampling capacitors and input switches
xcsp1 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp2 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp3 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp4 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn1 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn2 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn3 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn4 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xsip1 vinp botp phi1 phi1b vdd vss prindel_tg
xsip2 vinp botp phi1 phi1b vdd vss prindel_tg
xsin1 vinn botn phi1 phi1b vdd vss prindel_tg
xsin2 vinn botn phi1 phi1b vdd vss prindel_tg
xstp1 tsp vb phi1e phi1eb vdd vss prindel_tg
xstp2 tsp xp phi2e phi2eb vdd vss prindel_tg
xstn1 tsn vb phi1e phi1eb vdd vss prindel_tg
xstn2 tsn xn phi2e phi2eb vdd vss prindel_tg
xdac botp botn vrefp vrefn phi2 dec decb vdd vss prindel_dac

* feedback capacitors and their reset
xcfp1 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp2 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp3 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp4 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp5 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp6 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp7 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp8 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp9 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp10 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp11 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp12 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp13 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp14 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp15 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp16 xp yp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn1 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn2 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn3 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn4 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn5 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn6 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn7 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn8 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn9 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn10 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn11 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn12 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn13 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn14 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn15 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfn16 xn yn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xrsp xp yp rst rstb vdd vss prindel_tg
xrsn xn yn rst rstb vdd vss prindel_tg

* common-mode path
xcpa tpa bpa sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xspa1 tpa vb phi1e phi1eb vdd vss prindel_tg
xspa2 tpa xp phi2e phi2eb vdd vss prindel_tg
xspa3 bpa vrefp phi1 phi1b vdd vss prindel_tg
xspa4 bpa yp phi2 phi2b vdd vss prindel_tg
xcpb tpb bpb sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xspb1 tpb vb phi1e phi1eb vdd vss prindel_tg
xspb2 tpb xp phi2e phi2eb vdd vss prindel_tg
xspb3 bpb vrefn phi1 phi1b vdd vss prindel_tg
xspb4 bpb yn phi2 phi2b vdd vss prindel_tg
xcna tna bna sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xsna1 tna vb phi1e phi1eb vdd vss prindel_tg
xsna2 tna xn phi2e phi2eb vdd vss prindel_tg
xsna3 bna vrefn phi1 phi1b vdd vss prindel_tg
xsna4 bna yn phi2 phi2b vdd vss prindel_tg
xcnb tnb bnb sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xsnb1 tnb vb phi1e phi1eb vdd vss prindel_tg
xsnb2 tnb xn phi2e phi2eb vdd vss prindel_tg
xsnb3 bnb vrefp phi1 phi1b vdd vss prindel_tg
xsnb4 bnb yp phi2 phi2b vdd vss prindel_tg

* array wiring as extracted, and the second integrator's sampling plates
cwp xp vss 20f
cwn xn vss 20f
cyp yp vss 150f
cyn yn vss 150f
xc2p yp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n yn vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* phases through kit buffers, cycle k starting at t0 + k*period
vp1 p1s 0 pulse(0 {vdd} {t0} 1n 1n {wide} {period})
vp1e p1es 0 pulse(0 {vdd} {t0} 1n 1n {wide-lead} {period})
vp2 p2s 0 pulse(0 {vdd} {t0+period/2} 1n 1n {wide} {period})
vp2e p2es 0 pulse(0 {vdd} {t0+period/2} 1n 1n {wide-lead} {period})
xbp1 p1s 0 0 vbench vbench phi1 sky130_fd_sc_hd__buf_4
xbp1b p1s 0 0 vbench vbench phi1b sky130_fd_sc_hd__inv_4
xbp1e p1es 0 0 vbench vbench phi1e sky130_fd_sc_hd__buf_4
xbp1eb p1es 0 0 vbench vbench phi1eb sky130_fd_sc_hd__inv_4
xbp2 p2s 0 0 vbench vbench phi2 sky130_fd_sc_hd__buf_4
xbp2b p2s 0 0 vbench vbench phi2b sky130_fd_sc_hd__inv_4
xbp2e p2es 0 0 vbench vbench phi2e sky130_fd_sc_hd__buf_4
xbp2eb p2es 0 0 vbench vbench phi2eb sky130_fd_sc_hd__inv_4

* reset over cycle 0, released in phi1 of cycle 1
vrst rsts 0 pwl(0 {vdd} {t0+period+100n} {vdd} {t0+period+101n} 0)
xbr rsts 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
xbrb rsts 0 0 vbench vbench rstb sky130_fd_sc_hd__inv_2

* chop input, high for the running copies
von on 0 {vdd}
voff off 0 0

* decisions: v = -1 for the positive copies, +1 for the negative
xbdp off 0 0 vbench vbench decp sky130_fd_sc_hd__buf_2
xbdpb off 0 0 vbench vbench decpb sky130_fd_sc_hd__inv_2
xbdn on 0 0 vbench vbench decn sky130_fd_sc_hd__buf_2
xbdnb on 0 0 vbench vbench decnb sky130_fd_sc_hd__inv_2

* inputs: cycle 1 steps y1 by 0.3 V, cycle 2 by nothing (u = v)
* Each changes in phi2 of cycle 1, after its sample was taken.
.param tin={t0+1.5*period+50n}
vinpp inpps 0 pwl(0 1.1 {tin} 1.1 {tin+10n} 0.5)
vinnp innps 0 pwl(0 0.7 {tin} 0.7 {tin+10n} 1.3)
vinpn inpns 0 pwl(0 0.7 {tin} 0.7 {tin+10n} 1.3)
vinnn innns 0 pwl(0 1.1 {tin} 1.1 {tin+10n} 0.5)
rinpp inpps inpp 1k
rinnp innps innp 1k
rinpn inpns inpn 1k
rinnn innns innn 1k

* references through 200 Ohm
vrp vrps 0 1.3
vrn vrns 0 0.5
rrp vrps vrefp 200
rrn vrns vrefn 200

* positive and negative y1, chopped and held
xpc inpp innp vrefp vrefn ypc ynpc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb decp decpb on vdd 0 chop_int1
xph inpp innp vrefp vrefn yph ynph phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb decp decpb off vdd 0 chop_int1
xnc inpn innn vrefp vrefn ync ynnc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb decn decnb on vdd 0 chop_int1
xnh inpn innn vrefp vrefn ynh ynnh phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb rst rstb decn decnb off vdd 0 chop_int1

.include ../spice/prindel_dac.spice
.include ../spice/prindel_chop.spice
.include ../spice/prindel_chopclk.spice

vmid mid 0 {vdd/2}
.option reltol=1e-4
.save v(ypc) v(ynpc) v(yph) v(ynph) v(ync) v(ynnc) v(ynh) v(ynnh) v(phi2) v(phi1e) v(mid)
+ v(xpc.s) v(xpc.c) v(xpc.sb) v(xpc.cb) v(xph.s) v(xph.c)
.tran 0.1n {t0+3.5*period+20n}

.control
run
let ypos = v(ypc) - v(ynpc)
let ypos_held = v(yph) - v(ynph)
let yneg = v(ync) - v(ynnc)
let yneg_held = v(ynh) - v(ynnh)

* instants from the phases: late in phi2 of cycle 2, late in phi1 of cycle 3
meas tran t_phi2_fall when v(phi2)=v(mid) fall=3
meas tran t_phi1e_rise when v(phi1e)=v(mid) rise=4
meas tran t_phi1_fall when v(phi1e)=v(mid) fall=4
let t_before = t_phi2_fall - 10n
let t_after = t_phi1_fall - 10n
meas tran y_before_pos find ypos at=$&t_before
meas tran y_after_pos find ypos at=$&t_after
meas tran y_before_pos_held find ypos_held at=$&t_before
meas tran y_after_pos_held find ypos_held at=$&t_after
meas tran y_before_neg find yneg at=$&t_before
meas tran y_after_neg find yneg at=$&t_after
meas tran y_before_neg_held find yneg_held at=$&t_before
meas tran y_after_neg_held find yneg_held at=$&t_after

* transition timing against phi2 falling and phi1e rising
meas tran t_break when v(xpc.s)=v(mid) fall=1 td=$&t_before
meas tran t_make when v(xpc.c)=v(mid) rise=1 td=$&t_before
let chop_break_ns = 1e9*(t_break - t_phi2_fall)
let chop_make_ns = 1e9*(t_make - t_phi2_fall)
let chop_margin_ns = 1e9*(t_phi1e_rise - t_make)
print chop_break_ns chop_make_ns chop_margin_ns

* the held copies must not have chopped
meas tran held_s_min min v(xph.s) from=$&t_before to=$&t_after
meas tran held_c_max max v(xph.c) from=$&t_before to=$&t_after

print y_before_pos y_after_pos y_before_pos_held y_after_pos_held y_before_neg y_after_neg y_before_neg_held y_after_neg_held held_s_min held_c_max > chop_step.txt
.endc
.end
