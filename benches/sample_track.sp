* sample_track: charge held on Cs1 while the input ramps up and down over full scale

.param period=625n
.include int1_fixture.spice
.include phases_fixture.spice

* clock rising at T/2, reset through the first two cycles
vclk clks 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst rsts 0 pwl(0 {vdd} {2.5*period+50n} {vdd} {2.5*period+51n} 0)

* decision toggling every cycle, so the plates start from vrefp and vrefn in turn
vd ds 0 pulse(0 {vdd} {0.5*period+50n} 1n 1n {period-1n} {2*period})

* input ramped at 0.125 of full scale a cycle, up from cycle 4 to 20 and down to 36
* Each level is passed once rising and once falling, on edges of the same parity, so the
* two readings follow the same reference and differ by the lag of the tracking plates.
vinp vinps 0 pwl(0 0.5 {4*period} 0.5 {20*period} 1.3 {36*period} 0.5 {37*period} 0.5)
vinn vinns 0 pwl(0 1.3 {4*period} 1.3 {20*period} 0.5 {36*period} 1.3 {37*period} 1.3)
vrp vrps 0 1.3
vrn vrns 0 0.5

* edge levels
vmid mid 0 {vdd/2}
vhigh high 0 {0.95*vdd}
vlow low 0 {0.05*vdd}

* reltol 1e-4 is 40 uV on a 0.4 V plate step, 0.005 % of full scale
.option reltol=1e-5
.save v(b1p) v(b1n) v(xi1.tsp) v(xi1.tsn) v(vinps) v(vinns)
.save v(phi1e) v(phi1eb) v(mid) v(high) v(low)
.tran 10n {36.2*period}

.control
run
let plates = (v(b1p) - v(xi1.tsp)) - (v(b1n) - v(xi1.tsn))
let driven = v(vinps) - v(vinns)
let miss = plates - driven

* held reading as in the sample bench, while phi1e and phi1eb are within 5 % of their rails
foreach edge 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  let unset = -1
  let t_top = unset
  let t_early = unset
  let t_earlyb = unset
  meas tran t_top when v(phi1e)=v(mid) fall=$edge
  let t_look = t_top - 10n
  meas tran t_early when v(phi1e)=v(high) fall=1 td=$&t_look
  meas tran t_earlyb when v(phi1eb)=v(low) rise=1 td=$&t_look
  if t_top lt 0 or t_early lt 0 or t_earlyb lt 0
    echo "error: sample_track found no held instant at edge $edge"
  end
  let t_hold = t_early
  if t_earlyb lt t_early
    let t_hold = t_earlyb
  end
  meas tran held_edge find miss at=$&t_hold
  meas tran level_edge find driven at=$&t_hold
  let sample_track_level = level_edge/0.8
  let sample_track_miss_pct = 100*held_edge/0.8
  print sample_track_level sample_track_miss_pct
end
.endc
.end
