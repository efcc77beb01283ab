* sample: first-integrator input sampling error after either reference

.param period=625n
.include int1_fixture.spice
.include phases_fixture.spice

* clock rising at T/2, reset through the first two cycles
vclk clks 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst rsts 0 pwl(0 {vdd} {2.5*period+50n} {vdd} {2.5*period+51n} 0)

* decision toggling every cycle, so the plates start from vrefp and vrefn in turn
vd ds 0 pulse(0 {vdd} {0.5*period+50n} 1n 1n {period-1n} {2*period})

* input stepped over full scale, finer near mid-scale, two cycles a level
vinp vinps 0 pwl(0 0.5 {4*period+100n} 0.5 {4*period+101n} 0.7
+ {6*period+100n} 0.7 {6*period+101n} 0.8 {8*period+100n} 0.8 {8*period+101n} 0.86
+ {10*period+100n} 0.86 {10*period+101n} 0.9
+ {12*period+100n} 0.9 {12*period+101n} 0.94
+ {14*period+100n} 0.94 {14*period+101n} 1.0
+ {16*period+100n} 1.0 {16*period+101n} 1.1
+ {18*period+100n} 1.1 {18*period+101n} 1.3)
vinn vinns 0 pwl(0 1.3 {4*period+100n} 1.3 {4*period+101n} 1.1
+ {6*period+100n} 1.1 {6*period+101n} 1.0 {8*period+100n} 1.0 {8*period+101n} 0.94
+ {10*period+100n} 0.94 {10*period+101n} 0.9
+ {12*period+100n} 0.9 {12*period+101n} 0.86
+ {14*period+100n} 0.86 {14*period+101n} 0.8
+ {16*period+100n} 0.8 {16*period+101n} 0.7
+ {18*period+100n} 0.7 {18*period+101n} 0.5)
vrp vrps 0 1.3
vrn vrns 0 0.5

* half-supply level for edge times
vmid mid 0 {vdd/2}

.option reltol=1e-4
.save v(b1p) v(b1n) v(xi1.tsp) v(xi1.tsn) v(vinps) v(vinns) v(phi1) v(phi1e) v(mid)
.tran 10n {20.2*period}

.control
run
* charge held by each sampling capacitor once phi1e has opened its top plate
let sampled = (v(b1p) - v(xi1.tsp)) - (v(b1n) - v(xi1.tsn))
let driven = v(vinps) - v(vinns)
let miss = sampled - driven

* error between the top plate opening and the input switch opening, from cycle 2 on,
* as a share of 0.8 V full scale. Later the input switch's own charge swings the floating
* plates, which moves their difference but not the charge held.
foreach edge 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  meas tran t_top when v(phi1e)=v(mid) fall=$edge
  meas tran t_input when v(phi1)=v(mid) fall=$edge
  let t_held = (t_top + t_input)/2
  meas tran miss_edge find miss at=$&t_held
  let sample_err_pct = 100*abs(miss_edge)/0.8
  print sample_err_pct

  * signed error, level and previous reference, for the model
  meas tran level_edge find driven at=$&t_held
  let t_previous = t_top - 468.75n
  meas tran after_edge find v(b1p) at=$&t_previous
  let sample_after_v = after_edge
  let sample_miss_pct = 100*miss_edge/0.8
  let sample_level = level_edge/0.8
  print sample_miss_pct sample_level sample_after_v
end
.endc
.end
