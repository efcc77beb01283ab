* First-integrator offset measurement

* clock from a slow edge at T/2, reset through the first cycle
vclk clks 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst rsts 0 pwl(0 {vdd} {1.5*period+50n} {vdd} {1.5*period+51n} 0)

* decision v = +1, -1, +1, -1 over the four integrations, changed in phi1
vd ds 0 pulse({vdd} 0 {2.75*period} 1n 1n {period-1n} {2*period})

* references at 1.3 and 0.5 V through the fixture's 200 Ohm
vrp vrps 0 1.3
vrn vrns 0 0.5

* charge errors of a few uV matter here
.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(y1p) v(y1n)
.tran 20n 3.7u

.control
* read y1 in phi1 after the reset and after the fourth integration
run
let y1 = v(y1p) - v(y1n)
meas tran y1_start find y1 at=1187.5n
meas tran y1_end find y1 at=3687.5n
let offset_mv = 1000*(y1_end - y1_start)/(4*0.25)
print offset_mv

* repeat with v = +1, -1, -1, +1, which returns y1 through zero
* Alternation leaves y1 between 0 and -0.2 V, so the amplifier's finite gain reads as an
* offset that the modulator, whose y1 averages zero, does not have. alter keeps the
* netlist, so every run sees the same mismatch draw.
let decision = @vd[pulse]
let decision[5] = 2*decision[5] + 1n
let decision[6] = 2*decision[6]
alter @vd[pulse] = decision
run
let y1 = v(y1p) - v(y1n)
meas tran y1_centred_start find y1 at=1187.5n
meas tran y1_centred_end find y1 at=3687.5n
let offset_centred_mv = 1000*(y1_centred_end - y1_centred_start)/(4*0.25)
print offset_centred_mv

* tie both references to the input common mode and hold v = +1
let decision = @vd[pulse]
let decision[1] = decision[0]
alter @vd[pulse] = decision
alter vrp dc=0.9
alter vrn dc=0.9
run
let y1 = v(y1p) - v(y1n)
meas tran y1_tied_start find y1 at=1187.5n
meas tran y1_tied_end find y1 at=3687.5n
let offset_tied_mv = 1000*(y1_tied_end - y1_tied_start)/(4*0.25)
print offset_tied_mv
.endc
