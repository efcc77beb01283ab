* cm: output common mode of both integrators, input common mode 25 mV off the references'

.param period=625n shift=25m
.include core_fixture.spice

* supplies, the core's apart from the bench drivers
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* reset through the first cycle, released in phi1 of the second
vrst rsts 0 pwl(0 {vdd} {period+100n} {vdd} {period+101n} 0)

* zero differential input at 0.9 V + shift
vinp vinps 0 {0.9 + shift}
vinn vinns 0 {0.9 + shift}

.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* KLU solves this size of circuit about a third faster
.option klu
.tran 50n {120*period}

.control
foreach offset 25m -25m
  alterparam shift = $offset
  reset
  run
  let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2
  let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2
  meas tran cm1_avg avg cm1 from=68.75u to=75u
  meas tran cm2_avg avg cm2 from=68.75u to=75u
  let cm_shift_mv = 1000*(cm1_avg - 0.9)
  print cm_shift_mv
  let cm_shift_mv = 1000*(cm2_avg - 0.9)
  print cm_shift_mv
end
.endc
.end
