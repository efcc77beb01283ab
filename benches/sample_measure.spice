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
* A failed meas keeps its last value, so every one starts from the unset mark and an
* edge that keeps the mark prints 100 %, which fails both rows.
let unset = -1e30
let pairs = 0
let broken = 0
let second = 0
let worst = 0
let sample_miss_pct = 0
let sample_level = 0
foreach edge 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let t_top = unset
  let t_input = unset
  let t_early = unset
  let t_earlyb = unset
  let held_edge = unset
  let voltage_edge = unset
  let level_edge = unset
  let after_edge = unset

  * edge times
  meas tran t_top when v(phi1e)=v(mid) fall=$edge
  meas tran t_input when v(phi1)=v(mid) fall=$edge
  let t_look = t_top - 10n
  if t_top gt unset
    meas tran t_early when v(phi1e)=v(high) fall=1 td=$&t_look
    meas tran t_earlyb when v(phi1eb)=v(low) rise=1 td=$&t_look
  end
  let t_hold = t_early
  if t_earlyb lt t_early
    let t_hold = t_earlyb
  end
  let t_voltage = (t_top + t_input)/2
  let t_previous = t_top - 468.75n

  * held error, voltage error, level and previous reference, for the model
  let timed = (t_top gt unset) * (t_input gt unset) * (t_early gt unset) * (t_earlyb gt unset)
  if timed gt 0
    meas tran held_edge find miss at=$&t_hold
    meas tran voltage_edge find miss at=$&t_voltage
    meas tran level_edge find driven at=$&t_hold
    meas tran after_edge find v(b1p) at=$&t_previous
  end
  let read = timed * (held_edge gt unset) * (voltage_edge gt unset) * (level_edge gt unset) * (after_edge gt unset)
  if read eq 0
    echo "error: a measurement of phi1e edge $edge failed"
    let broken = broken + 1
    let sample_err_pct = 100
    print sample_err_pct
  else
    let sample_err_pct = 100*abs(held_edge)/0.8
    let sample_miss_pct = 100*held_edge/0.8
    let sample_voltage_pct = 100*voltage_edge/0.8
    let sample_level = level_edge/0.8
    let sample_after_v = after_edge
    print sample_err_pct
    print sample_miss_pct sample_level sample_after_v sample_voltage_pct
  end

  * split each level's pair into the part after either reference and half their difference
  if second eq 0
    let first_read = read
    let first_miss = sample_miss_pct
    let first_level = sample_level
    let first_sign = 2*(after_edge gt 0.9) - 1
    let second = 1
  else
    let second = 0
    let sign = 2*(after_edge gt 0.9) - 1
    if first_read*read gt 0
      if first_sign*sign gt -1
        echo "error: both readings of edge $edge's pair follow the same reference"
        let broken = broken + 1
      end
      if abs(sample_level - first_level) gt 1e-3
        echo "error: the input level changed within edge $edge's pair"
        let broken = broken + 1
      end
      let sample_pair_level = (sample_level + first_level)/2
      let sample_level_part_pct = (sample_miss_pct + first_miss)/2
      let sample_reference_part_pct = first_sign*(first_miss - sample_miss_pct)/2
      print sample_pair_level sample_level_part_pct sample_reference_part_pct
      if abs(sample_level_part_pct) gt worst
        let worst = abs(sample_level_part_pct)
      end
      let pairs = pairs + 1
    end
  end
end

* largest level part over the nine levels, 100 % unless every pair was read
let sample_level_pct = worst
if pairs ne 9
  echo "error: $&pairs of 9 level pairs read"
  let sample_level_pct = 100
end
if broken gt 0
  let sample_level_pct = 100
end
print sample_level_pct
.endc
