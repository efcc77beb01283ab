* Prindel first-integrator amplifier

.subckt prindel_amp1 xp xn yp yn vb vdd vss

* main inverter A, xp to yp
* 200 um2 PMOS and 75 um2 NMOS keep trip-point mismatch under 1 mV sigma
* W/L of 89 and 33 settle a full-scale step from the running common mode in 238 ns
* at ss_cold once drawn, where W/L of 50 and 19 took 313 ns
xpa yp xp vh vdd sky130_fd_pr__pfet_01v8 w=133.33 l=1.5 ad=38.67 as=38.67 pd=267.24 ps=267.24
xna yp xp vl vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* main inverter B, xn to yn
xpb yn xn vh vdd sky130_fd_pr__pfet_01v8 w=133.33 l=1.5 ad=38.67 as=38.67 pd=267.24 ps=267.24
xnb yn xn vl vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* biasing inverter C, equal to A and B, gate on drain gives the trip point
xpc vb vb vh vdd sky130_fd_pr__pfet_01v8 w=133.33 l=1.5 ad=38.67 as=38.67 pd=267.24 ps=267.24
xnc vb vb vl vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* self-bias pair M1 and M2
* wide enough to sit in triode, so VH and VL stay within 0.1 V of the rails
xm1 vh vb vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm2 vl vb vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* pseudo-resistors, each input to VB
* minimum width and long channel keep the pair near 1e-13 S at tt
xrpa xp xp vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrpb vb vb xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrna xn xn vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrnb vb vb xn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
