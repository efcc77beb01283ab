* mod_sine: SNDR of a -6 dBFS coherent sine, 2048 counted cycles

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

.save v(bit)
* KLU solves this size of circuit about a third faster
.option klu
.tran 50n {(settle + cycles)*period}

.control
run
set numdgt=15
wrdata bits.txt v(bit)
rusage totaltime
.endc
.end
