* Prindel transmission gate

.subckt prindel_tg a b en enb vdd vss
* lvt NMOS keeps some drive at mid-rail when slow and cold at 1.62 V
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS twice as wide to balance the weaker hole mobility
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
