* Charge held on Cs1 at the top-plate opening, eighteen phi1e edges in pairs

* edge levels
vmid mid 0 {vdd/2}
vhigh high 0 {0.95*vdd}
vlow low 0 {0.05*vdd}

.save v(b1p) v(b1n) v(xi1.tsp) v(xi1.tsn) v(vinps) v(vinns)
.save v(phi1) v(phi1e) v(phi1eb) v(mid) v(high) v(low)

.control
run
let plates = (v(b1p) - v(xi1.tsp)) - (v(b1n) - v(xi1.tsn))
let driven = v(vinps) - v(vinns)
let miss = plates - driven

* Read the held charge while phi1e and phi1eb are still within 5 % of their rails.
* Once the top plates float, the bottom plates' recovery through the input gates moves
* the plate difference by the top node's parasitic share and moves no charge, so the
* old reading midway to the phi1 fall (sample_voltage_pct) is the voltage across Cs1.
* A run in which no pair was read prints -1, which fails the row.
let worst = -1
let second = 0
foreach edge 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  meas tran t_top when v(phi1e)=v(mid) fall=$edge
  meas tran t_input when v(phi1)=v(mid) fall=$edge
  let t_look = t_top - 10n
  meas tran t_early when v(phi1e)=v(high) fall=1 td=$&t_look
  meas tran t_earlyb when v(phi1eb)=v(low) rise=1 td=$&t_look
  let t_hold = t_early
  if t_earlyb lt t_early
    let t_hold = t_earlyb
  end
  let t_voltage = (t_top + t_input)/2
  let t_previous = t_top - 468.75n

  * held error, voltage error, level and previous reference, for the model
  meas tran held_edge find miss at=$&t_hold
  meas tran voltage_edge find miss at=$&t_voltage
  meas tran level_edge find driven at=$&t_hold
  meas tran after_edge find v(b1p) at=$&t_previous
  let sample_err_pct = 100*abs(held_edge)/0.8
  let sample_miss_pct = 100*held_edge/0.8
  let sample_voltage_pct = 100*voltage_edge/0.8
  let sample_level = level_edge/0.8
  let sample_after_v = after_edge
  print sample_err_pct
  print sample_miss_pct sample_level sample_after_v sample_voltage_pct

  * split each level's pair into the part after either reference and half their difference
  if second eq 0
    let first_miss = sample_miss_pct
    let first_level = sample_level
    let first_sign = 2*(after_edge gt 0.9) - 1
    let second = 1
  else
    let second = 0
    let sign = 2*(after_edge gt 0.9) - 1
    if first_sign*sign gt -1
      echo "error: both readings of edge $edge's pair follow the same reference"
      let worst = 100
    end
    if abs(sample_level - first_level) gt 1e-3
      echo "error: the input level changed within edge $edge's pair"
      let worst = 100
    end
    let sample_pair_level = (sample_level + first_level)/2
    let sample_level_part_pct = (sample_miss_pct + first_miss)/2
    let sample_reference_part_pct = first_sign*(first_miss - sample_miss_pct)/2
    print sample_pair_level sample_level_part_pct sample_reference_part_pct
    if abs(sample_level_part_pct) gt worst
      let worst = abs(sample_level_part_pct)
    end
  end
end

* largest level part over the nine levels
let sample_level_pct = worst
print sample_level_pct
.endc
