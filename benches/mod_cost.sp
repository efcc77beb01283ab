* mod_cost: simulation time a clock cycle of the whole modulator, 64 cycles

.param period=625n u=0.25 cycles=64
.include core_fixture.spice

* supplies, the core's apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset through the first cycle, released in phi1 of the second
vrst rsts 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)

* DC input, as mod_dc
vinp vinps 0 {0.9 + 0.4*u}
vinn vinns 0 {0.9 - 0.4*u}

.save v(bit)
.option klu
.tran 50n {cycles*period}

.control
* wall-clock time of the transient alone, for the post script
shell date +%s.%N | tee start.txt
run
shell date +%s.%N | tee stop.txt
.endc
.end
