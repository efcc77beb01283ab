* Prindel comparator testbench

* Ramp the supplies from zero, so the latch powers up on its own
vdd vdd 0 pwl(0 0 1u {vdd})
vcomp vddc 0 pwl(0 0 1u {vdd})
.csparam half={vdd/2}
.csparam start=2000n

* Clock ten decisions at 50 % duty after the ramp
vclk clksrc 0 pwl(0 0
+ 1999.5n 0 2000.5n {vdd} 2312n {vdd} 2313n 0
+ 2624.5n 0 2625.5n {vdd} 2937n {vdd} 2938n 0
+ 3249.5n 0 3250.5n {vdd} 3562n {vdd} 3563n 0
+ 3874.5n 0 3875.5n {vdd} 4187n {vdd} 4188n 0
+ 4499.5n 0 4500.5n {vdd} 4812n {vdd} 4813n 0
+ 5124.5n 0 5125.5n {vdd} 5437n {vdd} 5438n 0
+ 5749.5n 0 5750.5n {vdd} 6062n {vdd} 6063n 0
+ 6374.5n 0 6375.5n {vdd} 6687n {vdd} 6688n 0
+ 6999.5n 0 7000.5n {vdd} 7312n {vdd} 7313n 0
+ 7624.5n 0 7625.5n {vdd} 7937n {vdd} 7938n 0
+ )
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Step the input difference 250 ns before each clk rise, through
* +1 mV, -1 mV, +100 mV, -100 mV, +250 mV, -250 mV, +500 mV, -500 mV, +1 mV and -1 mV.
* Each input is held on 0.5 pF through 10 kOhm, as at the integrator output.
vinp srcp 0 pwl(0 0.9005
+ 2374.5n 0.9005 2375.5n 0.8995
+ 2999.5n 0.8995 3000.5n 0.95
+ 3624.5n 0.95 3625.5n 0.85
+ 4249.5n 0.85 4250.5n 1.025
+ 4874.5n 1.025 4875.5n 0.775
+ 5499.5n 0.775 5500.5n 1.15
+ 6124.5n 1.15 6125.5n 0.65
+ 6749.5n 0.65 6750.5n 0.9005
+ 7374.5n 0.9005 7375.5n 0.8995
+ )
vinn srcn 0 pwl(0 0.8995
+ 2374.5n 0.8995 2375.5n 0.9005
+ 2999.5n 0.9005 3000.5n 0.85
+ 3624.5n 0.85 3625.5n 0.95
+ 4249.5n 0.95 4250.5n 0.775
+ 4874.5n 0.775 4875.5n 1.025
+ 5499.5n 1.025 5500.5n 0.65
+ 6124.5n 0.65 6125.5n 1.15
+ 6749.5n 1.15 6750.5n 0.8995
+ 7374.5n 0.8995 7375.5n 0.9005
+ )
rinp srcp inp 10k
rinn srcn inn 10k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut clk inp inn q qb vddc 0 prindel_comp

* Load the outputs with the DAC gating, the output flip-flop and wire
xgateq0 q vdd 0 0 vdd vdd gateq0 sky130_fd_sc_hd__nand2_1
xgateqb0 qb vdd 0 0 vdd vdd gateqb0 sky130_fd_sc_hd__nand2_1
xgateq1 q vdd 0 0 vdd vdd gateq1 sky130_fd_sc_hd__nand2_1
xgateqb1 qb vdd 0 0 vdd vdd gateqb1 sky130_fd_sc_hd__nand2_1
xflop clk q 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1
cwclk clk 0 5f
cwq q 0 5f
cwqb qb 0 5f

.tran 0.05n 8250n

.control
run

* List the input differences in the order applied
let diffs = vector(10)
let diffs[0] = 1e-3
let diffs[1] = -1e-3
let diffs[2] = 0.1
let diffs[3] = -0.1
let diffs[4] = 0.25
let diffs[5] = -0.25
let diffs[6] = 0.5
let diffs[7] = -0.5
let diffs[8] = 1e-3
let diffs[9] = -1e-3
let errors = 0
let kick = 0
let kickp = v(inp) - v(srcp)
let kickn = v(inn) - v(srcn)

* Check the power-up state before the first clock
let qstart = -1000
meas tran qstart find v(q) at=1990n
if qstart lt -1
  echo "error: power-up sample of q failed"
  let errors = errors + 1
end
if qstart gt half
  echo "error: q powered up high"
  let errors = errors + 1
end

let k = 0
while k lt 10
  let tedge = start + k*625e-9
  let dk = diffs[k]
  let want = dk gt 0
  let tr = -1
  let tf = -1
  meas tran tr when v(clk)=half rise=1 td=tedge-10e-9
  meas tran tf when v(clk)=half fall=1 td=tedge
  if tr lt 0
    echo "error: clk rise missing in cycle $&k"
    let errors = errors + 1
  end
  if tf lt 0
    echo "error: clk fall missing in cycle $&k"
    let errors = errors + 1
  end

  * Time the decision, both outputs toggle because the sign alternates
  let tq = -1
  let tqb = -1
  meas tran tq when v(q)=half cross=1 td=tr
  meas tran tqb when v(qb)=half cross=1 td=tr
  if tq lt 0
    echo "error: q did not switch in cycle $&k"
    let errors = errors + 1
  end
  if tqb lt 0
    echo "error: qb did not switch in cycle $&k"
    let errors = errors + 1
  end
  let tlast = tq
  if tqb gt tq
    let tlast = tqb
  end
  if tlast gt tf
    echo "error: decision after clk fell in cycle $&k"
    let errors = errors + 1
  end
  if abs(dk) lt 2e-3
    let tres = (tlast - tr)*1e9
    echo "t_resolve_ns = $&tres"
  end

  * Check q never moves again while clk is low
  let qlowmax = -1000
  let qlowmin = 1000
  meas tran qlowmax max v(q) from=tf+2e-9 to=tedge+623e-9
  meas tran qlowmin min v(q) from=tf+2e-9 to=tedge+623e-9
  let high = qlowmin gt half
  let low = qlowmax lt half
  if high + low ne 1
    echo "error: q moved while clk was low in cycle $&k"
    let errors = errors + 1
  end

  * Check the decision while clk is high and at the end of the hold
  let qhigh = -1000
  let qhold = -1000
  let qbhold = -1000
  meas tran qhigh find v(q) at=tr+100e-9
  meas tran qhold find v(q) at=tedge+623e-9
  meas tran qbhold find v(qb) at=tedge+623e-9
  if qhigh lt -1
    let errors = errors + 1
  end
  if qhold lt -1
    let errors = errors + 1
  end
  if qbhold lt -1
    let errors = errors + 1
  end
  let got = qhigh gt half
  if got ne want
    echo "error: wrong decision in cycle $&k"
    let errors = errors + 1
  end
  let got = qhold gt half
  if got ne want
    echo "error: decision lost in cycle $&k"
    let errors = errors + 1
  end
  let got = qbhold gt half
  if got eq want
    echo "error: qb wrong in cycle $&k"
    let errors = errors + 1
  end

  * Find the largest input disturbance around both clk edges. The window ends before
  * the next input step, so it holds kickback alone.
  let kpmax = 1
  let kpmin = 1
  let knmax = 1
  let knmin = 1
  meas tran kpmax max kickp from=tedge-5e-9 to=tedge+370e-9
  meas tran kpmin min kickp from=tedge-5e-9 to=tedge+370e-9
  meas tran knmax max kickn from=tedge-5e-9 to=tedge+370e-9
  meas tran knmin min kickn from=tedge-5e-9 to=tedge+370e-9
  let kicks = vector(4)
  let kicks[0] = abs(kpmax)
  let kicks[1] = abs(kpmin)
  let kicks[2] = abs(knmax)
  let kicks[3] = abs(knmin)
  if vecmax(kicks) gt kick
    let kick = vecmax(kicks)
  end
  let k = k + 1
end

* Average the comparator current over the ten decisions
let iavg = 1
meas tran iavg avg i(vcomp) from=start to=start+6250e-9
let ua = -iavg*1e6
if iavg gt 0
  echo "error: supply current not measured"
  let ua = -1
end
let kick_mv = kick*1e3
echo "comp_ua = $&ua"
echo "kick_mv = $&kick_mv"
echo "errors = $&errors"
.endc
.end
