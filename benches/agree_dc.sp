* agree_dc: bitstream and integrator states at a DC input, for the model comparison

.param period=625n u={agree_u}
.include core_fixture.spice

* supplies, the core's apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset through the first cycle, released in phi1 of the second
vrst rsts 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)

* DC input, 0.4 V a side at full scale
vinp vinps 0 {0.9 + 0.4*u}
vinn vinns 0 {0.9 - 0.4*u}

.save v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* KLU solves this size of circuit about a third faster
.option klu
.tran 50n {290*period}

.control
run
set numdgt=15
wrdata bits.txt v(bit)
wrdata states.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
