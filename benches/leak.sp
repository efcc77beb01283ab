* leak: summing-node current of int1 against output level, clock stopped in phi1

vdd vdd 0 {vdd}

* clock held high, so the phases rest in phi1
vclk clks 0 {vdd}
xbc clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xph clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 prindel_phases

* reset released
vrst rsts 0 0
xbr rsts 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbrb rsts 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2

* decision held at 1
vd ds 0 {vdd}
xbd ds 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbdb ds 0 0 vdd vdd db sky130_fd_sc_hd__inv_2

* input and references at the common mode
vin vins 0 0.9
rinp vins vinp 1k
rinn vins vinn 1k
vrp vrps 0 1.3
vrn vrns 0 0.5
rrp vrps vrefp 200
rrn vrns vrefn 200

xi1 vinp vinn vrefp vrefn b1p b1n y1p y1n phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ rst rstb vdd vdd 0 prindel_int1
xd1 b1p b1n vrefp vrefn phi2 d db vdd 0 prindel_dac

* outputs forced, summing nodes held at the trip point
vyp y1p 0 dc 0.9
vyn y1n 0 dc 0.9
vxp xi1.xp 0 dc 0.6
vxn xi1.xn 0 dc 0.6

.include ../spice/prindel_dac.spice

.control
op
let vbop = v(xi1.vb)
print vbop
alter vxp = $&vbop
alter vxn = $&vbop

* sweep each output over 0.9 +- 0.35 V
* Every point converges only through gmin stepping, so the figure holds the simulator's gmin
* currents and is an upper bound of the leak.
foreach side p n
  dc vy$side 0.55 1.25 10m
  let leak = abs(i(vx$side))
  meas dc leak_max max leak
  let leak_na = 1e9*leak_max
  print leak_na
end
.endc
.end
