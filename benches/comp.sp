* Prindel comparator testbench

* Ramp the supplies from zero, so the latch powers up on its own
vdd vdd 0 pwl(0 0 1u {vdd})
vcomp vddc 0 pwl(0 0 1u {vdd})
.csparam half={vdd/2}
.csparam start=2000n
.csparam period=625n
.csparam count=26

* Clock 26 decisions at 50 % duty after the ramp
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
+ 8249.5n 0 8250.5n {vdd} 8562n {vdd} 8563n 0
+ 8874.5n 0 8875.5n {vdd} 9187n {vdd} 9188n 0
+ 9499.5n 0 9500.5n {vdd} 9812n {vdd} 9813n 0
+ 10124.5n 0 10125.5n {vdd} 10437n {vdd} 10438n 0
+ 10749.5n 0 10750.5n {vdd} 11062n {vdd} 11063n 0
+ 11374.5n 0 11375.5n {vdd} 11687n {vdd} 11688n 0
+ 11999.5n 0 12000.5n {vdd} 12312n {vdd} 12313n 0
+ 12624.5n 0 12625.5n {vdd} 12937n {vdd} 12938n 0
+ 13249.5n 0 13250.5n {vdd} 13562n {vdd} 13563n 0
+ 13874.5n 0 13875.5n {vdd} 14187n {vdd} 14188n 0
+ 14499.5n 0 14500.5n {vdd} 14812n {vdd} 14813n 0
+ 15124.5n 0 15125.5n {vdd} 15437n {vdd} 15438n 0
+ 15749.5n 0 15750.5n {vdd} 16062n {vdd} 16063n 0
+ 16374.5n 0 16375.5n {vdd} 16687n {vdd} 16688n 0
+ 16999.5n 0 17000.5n {vdd} 17312n {vdd} 17313n 0
+ 17624.5n 0 17625.5n {vdd} 17937n {vdd} 17938n 0
+ )
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Clock the comparator from phi1 of the phase generator, as in the modulator. Its
* edge then comes about 10 ns after the source's breakpoint, when the time step has
* grown again.
xphases clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 prindel_phases

* Load phi1 with the 14 phase-1 switches and wire
xsw0 swa swb phi1 phi1b vdd 0 prindel_tg
xsw1 swa swb phi1 phi1b vdd 0 prindel_tg
xsw2 swa swb phi1 phi1b vdd 0 prindel_tg
xsw3 swa swb phi1 phi1b vdd 0 prindel_tg
xsw4 swa swb phi1 phi1b vdd 0 prindel_tg
xsw5 swa swb phi1 phi1b vdd 0 prindel_tg
xsw6 swa swb phi1 phi1b vdd 0 prindel_tg
xsw7 swa swb phi1 phi1b vdd 0 prindel_tg
xsw8 swa swb phi1 phi1b vdd 0 prindel_tg
xsw9 swa swb phi1 phi1b vdd 0 prindel_tg
xsw10 swa swb phi1 phi1b vdd 0 prindel_tg
xsw11 swa swb phi1 phi1b vdd 0 prindel_tg
xsw12 swa swb phi1 phi1b vdd 0 prindel_tg
xsw13 swa swb phi1 phi1b vdd 0 prindel_tg
cswa swa 0 100f
cswb swb 0 100f
cwp1 phi1 0 20f
cwp1b phi1b 0 20f
cwp1e phi1e 0 20f
cwp1eb phi1eb 0 20f
cwp2 phi2 0 20f
cwp2b phi2b 0 20f
cwp2e phi2e 0 20f
cwp2eb phi2eb 0 20f

* Step the input difference 250 ns before each clk rise, through +1, -1, +100, +2,
* +2, +250, -2, -2, -2, -100, -1, +500, +2, -500, +1, -1, -1, +10, +20, -20, -50,
* -10, +50, +5, -5 and -5 mV. Small inputs follow large ones of either sign, and
* many repeat the last decision. Each input is held on 0.5 pF through 10 kOhm, as at
* the integrator output.
vinp srcp 0 pwl(0 0.9005
+ 2374.5n 0.9005 2375.5n 0.8995
+ 2999.5n 0.8995 3000.5n 0.9500
+ 3624.5n 0.9500 3625.5n 0.9010
+ 4874.5n 0.9010 4875.5n 1.0250
+ 5499.5n 1.0250 5500.5n 0.8990
+ 7374.5n 0.8990 7375.5n 0.8500
+ 7999.5n 0.8500 8000.5n 0.8995
+ 8624.5n 0.8995 8625.5n 1.1500
+ 9249.5n 1.1500 9250.5n 0.9010
+ 9874.5n 0.9010 9875.5n 0.6500
+ 10499.5n 0.6500 10500.5n 0.9005
+ 11124.5n 0.9005 11125.5n 0.8995
+ 12374.5n 0.8995 12375.5n 0.9050
+ 12999.5n 0.9050 13000.5n 0.9100
+ 13624.5n 0.9100 13625.5n 0.8900
+ 14249.5n 0.8900 14250.5n 0.8750
+ 14874.5n 0.8750 14875.5n 0.8950
+ 15499.5n 0.8950 15500.5n 0.9250
+ 16124.5n 0.9250 16125.5n 0.9025
+ 16749.5n 0.9025 16750.5n 0.8975
+ )
vinn srcn 0 pwl(0 0.8995
+ 2374.5n 0.8995 2375.5n 0.9005
+ 2999.5n 0.9005 3000.5n 0.8500
+ 3624.5n 0.8500 3625.5n 0.8990
+ 4874.5n 0.8990 4875.5n 0.7750
+ 5499.5n 0.7750 5500.5n 0.9010
+ 7374.5n 0.9010 7375.5n 0.9500
+ 7999.5n 0.9500 8000.5n 0.9005
+ 8624.5n 0.9005 8625.5n 0.6500
+ 9249.5n 0.6500 9250.5n 0.8990
+ 9874.5n 0.8990 9875.5n 1.1500
+ 10499.5n 1.1500 10500.5n 0.8995
+ 11124.5n 0.8995 11125.5n 0.9005
+ 12374.5n 0.9005 12375.5n 0.8950
+ 12999.5n 0.8950 13000.5n 0.8900
+ 13624.5n 0.8900 13625.5n 0.9100
+ 14249.5n 0.9100 14250.5n 0.9250
+ 14874.5n 0.9250 14875.5n 0.9050
+ 15499.5n 0.9050 15500.5n 0.8750
+ 16124.5n 0.8750 16125.5n 0.8975
+ 16749.5n 0.8975 16750.5n 0.9025
+ )
rinp srcp inp 10k
rinn srcn inn 10k
cinp inp 0 0.5p
cinn inn 0 0.5p

xdut phi1 inp inn q qb vddc 0 prindel_comp

* Load the outputs with the DAC gating, the output buffer, its flip-flop and wire
xgateq0 phi2 q 0 0 vdd vdd gateq0 sky130_fd_sc_hd__nand2_1
xgateqb0 phi2 qb 0 0 vdd vdd gateqb0 sky130_fd_sc_hd__nand2_1
xgateq1 phi2 q 0 0 vdd vdd gateq1 sky130_fd_sc_hd__nand2_1
xgateqb1 phi2 qb 0 0 vdd vdd gateqb1 sky130_fd_sc_hd__nand2_1
xbuf q 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
xflop clk bit 0 0 vdd vdd bitq sky130_fd_sc_hd__dfxtp_1
cwq q 0 10f
cwqb qb 0 10f

.tran 0.05n 18260n

.control
* List the input differences in the order applied
let diffs = vector(count)
let diffs[0] = 0.001
let diffs[1] = -0.001
let diffs[2] = 0.1
let diffs[3] = 0.002
let diffs[4] = 0.002
let diffs[5] = 0.25
let diffs[6] = -0.002
let diffs[7] = -0.002
let diffs[8] = -0.002
let diffs[9] = -0.1
let diffs[10] = -0.001
let diffs[11] = 0.5
let diffs[12] = 0.002
let diffs[13] = -0.5
let diffs[14] = 0.001
let diffs[15] = -0.001
let diffs[16] = -0.001
let diffs[17] = 0.01
let diffs[18] = 0.02
let diffs[19] = -0.02
let diffs[20] = -0.05
let diffs[21] = -0.01
let diffs[22] = 0.05
let diffs[23] = 0.005
let diffs[24] = -0.005
let diffs[25] = -0.005
let errors = 0
let kick = 0
let ua = -1
let window = 20e-9
let coarse = 5e-3
let lead = 2e-9

* Run the decisions twice, at a fine step for the figures and at the 50 ns step of
* the modulator benches. A large step can integrate a fast latch into the wrong
* state, so the output timing is checked in both runs and every decision from 5 mV
* up in the coarse one.
let pass = 0
while pass lt 2
  if pass eq 0
    set step = "fine step"
    tran 0.05n 18260n
  else
    set step = "50 ns step"
    tran 50n 18260n
  end
  let kickp = v(inp) - v(srcp)
  let kickn = v(inn) - v(srcn)

  * Check the power-up state before the first clock
  let qstart = -1000
  let qbstart = -1000
  meas tran qstart find v(q) at=1990n
  meas tran qbstart find v(qb) at=1990n
  if qstart lt -1
    echo "error: power-up sample of q failed ($step)"
    let errors = errors + 1
  end
  if qbstart lt -1
    echo "error: power-up sample of qb failed ($step)"
    let errors = errors + 1
  end
  if qstart gt half
    echo "error: q powered up high ($step)"
    let errors = errors + 1
  end
  if qbstart lt half
    echo "error: qb powered up low ($step)"
    let errors = errors + 1
  end

  let k = 0
  while k lt count
    let tedge = start + k*period
    let tnext = tedge + period
    let dk = diffs[k]
    let want = dk gt 0
    let tr = -1
    let tf = -1
    meas tran tr when v(phi1)=half rise=1 td=tedge
    meas tran tf when v(phi1)=half fall=1 td=tedge
    if tr lt 0
      echo "error: phi1 rise missing in cycle $&k ($step)"
      let errors = errors + 1
      let tr = tedge + 10e-9
    end
    if tf lt 0
      echo "error: phi1 fall missing in cycle $&k ($step)"
      let errors = errors + 1
    end

    * Sample both outputs just before the rise and at the end of the hold
    let qbefore = -1000
    let qbbefore = -1000
    let qhold = -1000
    let qbhold = -1000
    meas tran qbefore find v(q) at=tr-1e-9
    meas tran qbbefore find v(qb) at=tr-1e-9
    meas tran qhold find v(q) at=tnext-2e-9
    meas tran qbhold find v(qb) at=tnext-2e-9
    if (qbefore lt -1) or (qbbefore lt -1) or (qhold lt -1) or (qbhold lt -1)
      echo "error: output sample failed in cycle $&k ($step)"
      let errors = errors + 1
    end
    let got = qhold gt half
    if got eq (qbhold gt half)
      echo "error: q and qb equal in cycle $&k ($step)"
      let errors = errors + 1
    end
    if (got ne want) and ((pass eq 0) or (abs(dk) ge coarse))
      echo "error: wrong decision in cycle $&k ($step)"
      let errors = errors + 1
    end

    * Allow each output one change, within the window after the rise and only when
    * the decision differs from the last one. A change at the fall or while phi1 is
    * low is an error, and so is a glitch on a repeated decision.
    let qtoggle = (qbefore gt half) ne got
    let qbtoggle = (qbbefore gt half) ne (qbhold gt half)
    if qtoggle ne qbtoggle
      echo "error: only one output switched in cycle $&k ($step)"
      let errors = errors + 1
    end
    let qmax = -1000
    let qmin = 1000
    let qbmax = -1000
    let qbmin = 1000
    if qtoggle and qbtoggle
      let tq = -1
      let tqb = -1
      meas tran tq when v(q)=half cross=1 td=tedge
      meas tran tqb when v(qb)=half cross=1 td=tedge
      * Interpolation over a coarse step can place an output crossing up to a step
      * ahead of the phi1 crossing, so a lead of up to 2 ns is allowed
      if (tq lt tr - lead) or (tqb lt tr - lead)
        echo "error: output moved before phi1 rose in cycle $&k ($step)"
        let errors = errors + 1
      end
      let tlast = tq
      if tqb gt tq
        let tlast = tqb
      end
      if tlast gt tr + window
        echo "error: decision late in cycle $&k ($step)"
        let errors = errors + 1
      end
      if (pass eq 0) and (abs(dk) lt 1.5e-3)
        let tres = (tlast - tr)*1e9
        echo "t_resolve_ns = $&tres"
      end
      meas tran qmax max v(q) from=tq+0.5e-9 to=tnext-1e-9
      meas tran qmin min v(q) from=tq+0.5e-9 to=tnext-1e-9
      meas tran qbmax max v(qb) from=tqb+0.5e-9 to=tnext-1e-9
      meas tran qbmin min v(qb) from=tqb+0.5e-9 to=tnext-1e-9
    else
      meas tran qmax max v(q) from=tedge to=tnext-1e-9
      meas tran qmin min v(q) from=tedge to=tnext-1e-9
      meas tran qbmax max v(qb) from=tedge to=tnext-1e-9
      meas tran qbmin min v(qb) from=tedge to=tnext-1e-9
    end
    if (qmax gt half) and (qmin lt half)
      echo "error: q glitched or changed again in cycle $&k ($step)"
      let errors = errors + 1
    end
    if (qbmax gt half) and (qbmin lt half)
      echo "error: qb glitched or changed again in cycle $&k ($step)"
      let errors = errors + 1
    end

    * Find the largest input disturbance around both clk edges. The window ends
    * before the next input step, so it holds kickback alone.
    if pass eq 0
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
    end
    let k = k + 1
  end

  * Average the comparator current over the decisions
  if pass eq 0
    let iavg = 1
    meas tran iavg avg i(vcomp) from=start to=start+count*period
    let ua = -iavg*1e6
    if iavg gt 0
      echo "error: supply current not measured"
      let errors = errors + 1
      let ua = -1
    end
  end
  let pass = pass + 1
end

let kick_mv = kick*1e3
echo "comp_ua = $&ua"
echo "kick_mv = $&kick_mv"
echo "errors = $&errors"
.endc
.end
