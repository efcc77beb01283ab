* Prindel second integrator

.subckt prindel_int2 y1p y1n vrefp vrefn botp botn yp yn phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ rst rstb vdda vdd vss

* amplifier on its own supply pin, so its bias current can be read outside
xamp xp xn yp yn vb vdda vss prindel_amp2

* sampling capacitors, 0.25 pF, input plates on y1
xcsp tsp bsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn tsn bsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsip y1p bsp phi1 phi1b vdd vss prindel_tg
xsin y1n bsn phi1 phi1b vdd vss prindel_tg

* sampling plates shorted in phi2, so only y1's difference moves charge
xsis bsp bsn phi2 phi2b vdd vss prindel_tg

* DAC capacitors, 0.125 pF, b2 = 0.5
* plates shorted in phi1 restart each from the references' mean
xcdp tsp botp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcdn tsn botn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xsds botp botn phi1 phi1b vdd vss prindel_tg

* top-plate switches on the early phases
* Cs2, Cd2 and both Ccm of a side share one top plate, because all of them go to vb in
* phi1e and to the summing node in phi2e. One switch pair then serves 0.44 pF, a few ns
* against either phase, and the floating nodes and switches it saves cut the whole
* modulator's simulation time by about a tenth.
xstp1 tsp vb phi1e phi1eb vdd vss prindel_tg
xstp2 tsp xp phi2e phi2eb vdd vss prindel_tg
xstn1 tsn vb phi1e phi1eb vdd vss prindel_tg
xstn2 tsn xn phi2e phi2eb vdd vss prindel_tg

* feedback capacitors, 0.5 pF, a2 = 0.5
xcfp xp yp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfn xn yn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset across each feedback capacitor
xrsp xp yp rst rstb vdd vss prindel_tg
xrsn xn yn rst rstb vdd vss prindel_tg

* common-mode path, Ccm = Cs/8 = 31 fF, four capacitors
* each summing node takes one capacitor charged to vrefp and one to vrefn, so only
* the output common mode against (vrefp + vrefn)/2 moves charge
* xcpa and xcnb meet vrefp in phi1 and yp in phi2, so they share a bottom node, and
* so do xcpb and xcna
xcpa tsp bpa sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xcnb tsn bpa sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xspa3 bpa vrefp phi1 phi1b vdd vss prindel_tg
xspa4 bpa yp phi2 phi2b vdd vss prindel_tg
xcpb tsp bpb sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xcna tsn bpb sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
xspb3 bpb vrefn phi1 phi1b vdd vss prindel_tg
xspb4 bpb yn phi2 phi2b vdd vss prindel_tg

* wire loads
cwxp xp vss 5f
cwxn xn vss 5f
cwyp yp vss 8f
cwyn yn vss 8f
cwsp bsp vss 6f
cwsn bsn vss 6f
cwbp botp vss 4f
cwbn botn vss 4f
cwtp tsp vss 5f
cwtn tsn vss 5f
cwap bpa vss 2f
cwan bpb vss 2f
.ends
