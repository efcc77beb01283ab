* model_check: the mod_sine record with the integrator states, for the model's one-step check

.param period=625n cycles=2048 settle=64 bin=3 phase=45
.param ftone={bin/(cycles*period)}
.include core_fixture.spice

* supplies, the core's apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset through the first cycle, released in phi1 of the second
vrst rsts 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)

* sine at half of full scale, 0.2 V a side
vinp vinps 0 sin(0.9 0.2 {ftone} 0 0 {phase})
vinn vinns 0 sin(0.9 -0.2 {ftone} 0 0 {phase})

* Two cycles past the mod_sine record, so that the last counted cycle's next state and
* the decision read after it are in the record.
.save v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.phi1e) v(xdut.phi2e)
* KLU solves this size of circuit about a third faster
.option klu
.tran 50n {(settle + cycles + 2)*period}

.control
run

* largest states over the counted cycles 64 to 2111, in units of the reference
let y1 = (v(xdut.y1p) - v(xdut.y1n))/0.8
let y2 = (v(xdut.y2p) - v(xdut.y2n))/0.8
meas tran y1_top max y1 from=40u to=1320u
meas tran y1_bottom min y1 from=40u to=1320u
meas tran y2_top max y2 from=40u to=1320u
meas tran y2_bottom min y2 from=40u to=1320u
let record_y1_max = y1_top
let record_y1_min = y1_bottom
let record_y2_max = y2_top
let record_y2_min = y2_bottom
print record_y1_max record_y1_min record_y2_max record_y2_min

* records for model/model_check.py
set numdgt=15
wrdata bits.txt v(bit)
wrdata states.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
wrdata phases.txt v(xdut.phi1e) v(xdut.phi2e)
rusage totaltime
.endc
.end
