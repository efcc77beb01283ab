* Prindel comparator

.subckt prindel_comp clk inp inn q qb vdd vss

* Compare in a StrongARM latch while clk is high
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same width as each input device
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps overdrive at ss_cold, small to limit kickback
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xinp
xcrossnp outn outp drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xcrossnn outp outn drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcrossnp
xcrosspp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xcrosspn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcrosspp

* Slow the regeneration. The bare pair regenerates with a 40 ps time constant at
* ff_hot, and a transient step of 0.5 to 1.5 ns, which the modulator benches take at
* the clock edge, integrates such a latch into either state. 72 fF on each output sets
* the time constant to 0.6 ns at ff_hot and 1.7 ns at ss_cold, and 1 mV still resolves
* in 13 ns at ss_cold.
xcapoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcapoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Precharge while clk is low
xrstoutp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, reset has half a period
xrstoutn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, reset has half a period
xrstdrainp drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, reset has half a period
xrstdrainn drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, reset has half a period

* Buffer with low-threshold inverters. Both outputs dip before one recovers, and a
* normal threshold would let the dip set the latch. The inverters also load both
* outputs alike whatever the latch holds, where a latch driven directly would favour
* its last decision by a few mV.
xsetbn set outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, pulls the threshold low
xsetbp set outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the threshold low
xresetbn reset outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsetbn
xresetbp reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsetbp

* Hold the decision in a NOR latch, latch high after outn falls
xlbna latchb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xlbnb latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xlbpa latchbs set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider than the latch side, favours latchb high at power-up
xlbpb latchb latch latchbs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide like xlbpa
xlna latch reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wider, favours latch low at power-up
xlnb latch latchb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide like xlna
xlpa latchs reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit series pull-up
xlpb latch latchb latchs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit series pull-up

* Bias the power-up state, latch low and latchb high
xcaplatch latch vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ holds latch low while vdd ramps
xcaplatchb latchb vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ pulls latchb up with vdd
* Start a DC operating point in the same state, because a solver may pick either.
.ic v(latch)=0

* Drive the outputs
xqn q latchb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two NAND inputs, a flip-flop D and wire
xqp q latchb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wider for equal rise and fall
xqbn qb latch vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ two NAND inputs and wire
xqbp qb latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wider for equal rise and fall
.ends
