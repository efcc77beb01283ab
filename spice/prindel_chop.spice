* Prindel first-amplifier chopper

.subckt prindel_chop xp xn ga gb da db yp yn s sb c cb vdd vss

* input chopper, summing nodes to the main inverters' gates
* one lvt nfet a switch, 2 units wide: a 1 ns pole on the gate at ss_cold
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
* Source and drain are tied, so half the inverter's width would give its own
* gate-drain overlap. They are 1.75 times that, to take the gate term as well.
xnpa db ga db vdd sky130_fd_pr__pfet_01v8 w=87.7 l=0.15 ad=25.43 as=25.43 pd=176 ps=176
xnna db ga db vss sky130_fd_pr__nfet_01v8_lvt w=32.9 l=0.15 ad=9.54 as=9.54 pd=66.38 ps=66.38
xnpb da gb da vdd sky130_fd_pr__pfet_01v8 w=87.7 l=0.15 ad=25.43 as=25.43 pd=176 ps=176
xnnb da gb da vss sky130_fd_pr__nfet_01v8_lvt w=32.9 l=0.15 ad=9.54 as=9.54 pd=66.38 ps=66.38
.ends
