* mod_dc: bitstream density and power at a DC input of +0.25 of full scale

.param period=625n u=0.25
.include core_fixture.spice

* supplies, the core's apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset through the first cycle, released in phi1 of the second
vrst rsts 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)

* DC input, 0.4 V a side at full scale
vinp vinps 0 {0.9 + 0.4*u}
vinn vinns 0 {0.9 - 0.4*u}

.save v(bit) v(vdd) i(vdd)
* KLU solves this size of circuit about a third faster
.option klu
.tran 50n {290*period}

.control
run

* power of the core alone over the counted cycles
let supply_power = -v(vdd)*i(vdd)
meas tran power avg supply_power from=21.25u to=181.25u
let power_uw = 1e6*power
print power_uw

* bitstream for the post script
set numdgt=15
wrdata bits.txt v(bit)
.endc
.end
