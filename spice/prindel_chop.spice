* Prindel first-amplifier chopper

.subckt prindel_chop xp xn ga gb da db yp yn s sb c cb vdd vss

* input chopper, summing nodes to the main inverters' gates
* one lvt nfet a switch, 2 units wide, about 0.37 kOhm against 1.05 pF of gate at ss_cold
xisa ga s xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xisb gb s xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xica gb c xp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicb ga c xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output chopper, drains to the outputs, 5 transmission-gate units a switch
* every femtofarad here costs 0.13 to 0.17 ns of settling at ss_cold
xosna da s yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xospa da sb yp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xosnb db s yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xospb db sb yn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xocna da c yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xocpa da cb yn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xocnb db c yp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xocpb db cb yp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* neutralisers, each main inverter's gate to the other main inverter's drain
* Sized for the amplifier's former 100/2 and 37.5/2 inverters, whose gate-drain coupling
* was 17.5 fF of device overlap and 12.5 fF of wiring, and the gate term follows neither.
* A MIM capacitor takes the part that does not move with the corners, a device of each
* kind at about half the overlap takes the part that does. Source and drain of the
* devices are tied.
xnca ga db sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19
xnpa db ga db vdd sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 ad=7.4 as=7.4 pd=51.58 ps=51.58
xnna db ga db vss sky130_fd_pr__nfet_01v8_lvt w=9.56 l=0.15 ad=2.77 as=2.77 pd=19.7 ps=19.7
xncb gb da sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19
xnpb da gb da vdd sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 ad=7.4 as=7.4 pd=51.58 ps=51.58
xnnb da gb da vss sky130_fd_pr__nfet_01v8_lvt w=9.56 l=0.15 ad=2.77 as=2.77 pd=19.7 ps=19.7
.ends
