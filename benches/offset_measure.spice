* First-integrator offset measurement

* clock from a slow edge at T/2, reset through the first cycle
vclk clks 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst rsts 0 pwl(0 {vdd} {1.5*period+50n} {vdd} {1.5*period+51n} 0)

* decision v = +1, -1, +1, -1 over the four integrations, changed in phi1, in the first run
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
meas tran y1_plus_start find y1 at=1187.5n
meas tran y1_plus_end find y1 at=3687.5n
let offset_plus_first_mv = 1000*(y1_plus_end - y1_plus_start)/(4*0.25)
print offset_plus_first_mv
set plus_first = "$&offset_plus_first_mv"

* repeat with v = -1, +1, -1, +1
* Either order alone holds y1 on one side of zero, -0.1 V or +0.1 V on average, and the
* amplifier's finite gain turns that into about 0.8 mV that the modulator, whose y1
* averages zero, does not have. The two orders cancel it. alter keeps the netlist, so
* every run sees the same mismatch draw. Each run starts a new plot, so values carried
* from one run to the next travel as variables.
let decision = @vd[pulse]
let leading = decision[0]
set leading = "$&leading"
let decision[0] = decision[1]
let decision[1] = $leading
alter @vd[pulse] = decision
run
let y1 = v(y1p) - v(y1n)
meas tran y1_minus_start find y1 at=1187.5n
meas tran y1_minus_end find y1 at=3687.5n
let offset_minus_first_mv = 1000*(y1_minus_end - y1_minus_start)/(4*0.25)
print offset_minus_first_mv

let offset_mv = ($plus_first + offset_minus_first_mv)/2
print offset_mv

* tie both references to the input common mode and hold v = +1
let decision = @vd[pulse]
let decision[0] = $leading
let decision[1] = $leading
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
