* overload: whole modulator through a burst of 1.5 of full scale, states for the recovery

.param period=625n
.include core_fixture.spice

* supplies, the core's apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset through the first cycle, released in phi1 of the second
vrst rsts 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)

* -6 dBFS tone of 100 cycles a period, and +1.5 of full scale in cycles 121 to 184
* The burst's edges sit on rising clock edges, half a cycle from the sampling instants.
vburst burst 0 pwl(0 0 {121*period} 0 {121*period+1n} 1 {185*period} 1 {185*period+1n} 0)
bu u 0 v = v(burst)*1.5 + (1 - v(burst))*0.5*sin(2*3.14159265358979*time/(100*625n))
bvinp vinps 0 v = 0.9 + 0.4*v(u)
bvinn vinns 0 v = 0.9 - 0.4*v(u)

.save v(bit) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* KLU solves this size of circuit about a third faster
.option klu
.tran 50n {301*period}

.control
run

* largest state after the burst's start, in units of the reference
let y1 = (v(xdut.y1p) - v(xdut.y1n))/0.8
let y2 = (v(xdut.y2p) - v(xdut.y2n))/0.8
meas tran y1_top max y1 from=75u to=187.5u
meas tran y1_bottom min y1 from=75u to=187.5u
meas tran y2_top max y2 from=75u to=187.5u
meas tran y2_bottom min y2 from=75u to=187.5u
let burst_y1_max = y1_top
let burst_y1_min = y1_bottom
let burst_y2_max = y2_top
let burst_y2_min = y2_bottom
print burst_y1_max burst_y1_min burst_y2_max burst_y2_min

* records for the sweep
set numdgt=15
wrdata bits.txt v(bit)
wrdata states.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
