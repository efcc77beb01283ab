* Prindel first integrator

.subckt prindel_int1 vinp vinn vrefp vrefn botp botn yp yn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ rst rstb vdda vdd vss

* amplifier on its own supply pin, so its bias current can be read outside
xamp xp xn yp yn vb vdda vss prindel_amp1

* sampling capacitors, 0.5 pF, top plate on the amplifier side
* sized for kT/C at 125 C with margin on the 75 dB noise budget
* every capacitor of int1 is built from one 125 fF unit, so the ratios hold over the array
xcsp1 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp2 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp3 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp4 tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn1 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn2 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn3 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsn4 tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* input switches on the late phase, five gates a side
* Near mid-scale at ss_cold both devices of a gate are weak, and three gates a side left a
* held error of 0.0058 % of full scale that follows the input level, over its 0.005 % row.
xsip1 vinp botp phi1 phi1b vdd vss prindel_tg
xsip2 vinp botp phi1 phi1b vdd vss prindel_tg
xsip3 vinp botp phi1 phi1b vdd vss prindel_tg
xsip4 vinp botp phi1 phi1b vdd vss prindel_tg
xsip5 vinp botp phi1 phi1b vdd vss prindel_tg
xsin1 vinn botn phi1 phi1b vdd vss prindel_tg
xsin2 vinn botn phi1 phi1b vdd vss prindel_tg
xsin3 vinn botn phi1 phi1b vdd vss prindel_tg
xsin4 vinn botn phi1 phi1b vdd vss prindel_tg
xsin5 vinn botn phi1 phi1b vdd vss prindel_tg

* top-plate switches on the early phases
xstp1 tsp vb phi1e phi1eb vdd vss prindel_tg
xstp2 tsp xp phi2e phi2eb vdd vss prindel_tg
xstn1 tsn vb phi1e phi1eb vdd vss prindel_tg
xstn2 tsn xn phi2e phi2eb vdd vss prindel_tg

* feedback capacitors, 2 pF, a1 = 0.25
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

* reset across each feedback capacitor
xrsp xp yp rst rstb vdd vss prindel_tg
xrsn xn yn rst rstb vdd vss prindel_tg

* common-mode path, Ccm = Cs/4 = 125 fF, one unit each, four capacitors
* Cs/8 moved the output common mode 103 mV for 25 mV at the input (cm, ss_cold)
* each summing node takes one capacitor charged to vrefp and one to vrefn, so only
* the output common mode against (vrefp + vrefn)/2 moves charge
* Their top plates join Cs1's, which meets vb and the summing node on the same phases,
* so one switch pair serves the node and the simulation carries eight switches fewer.
xcpa tsp bpa sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xspa3 bpa vrefp phi1 phi1b vdd vss prindel_tg
xspa4 bpa yp phi2 phi2b vdd vss prindel_tg
xcpb tsp bpb sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xspb3 bpb vrefn phi1 phi1b vdd vss prindel_tg
xspb4 bpb yn phi2 phi2b vdd vss prindel_tg
xcna tsn bna sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xsna3 bna vrefn phi1 phi1b vdd vss prindel_tg
xsna4 bna yn phi2 phi2b vdd vss prindel_tg
xcnb tsn bnb sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xsnb3 bnb vrefp phi1 phi1b vdd vss prindel_tg
xsnb4 bnb yp phi2 phi2b vdd vss prindel_tg
.ends
