* Prindel phase generator testbench

* Supply the generator on its own source, so its current is measured alone
vdd vdd 0 {vdd}
vphases vddp 0 {vdd}
.csparam half={vdd/2}

* Clock two start-up cycles at 50 % duty, three at 49 % and three at 51 %
vclk clksrc 0 pwl(0 0
+ 19.5n 0 20.5n {vdd} 332n {vdd} 333n 0
+ 644.5n 0 645.5n {vdd} 957n {vdd} 958n 0
+ 1269.5n 0 1270.5n {vdd} 1575.75n {vdd} 1576.75n 0
+ 1894.5n 0 1895.5n {vdd} 2200.75n {vdd} 2201.75n 0
+ 2519.5n 0 2520.5n {vdd} 2825.75n {vdd} 2826.75n 0
+ 3144.5n 0 3145.5n {vdd} 3463.25n {vdd} 3464.25n 0
+ 3769.5n 0 3770.5n {vdd} 4088.25n {vdd} 4089.25n 0
+ 4394.5n 0 4395.5n {vdd} 4713.25n {vdd} 4714.25n 0
+ )
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vddp 0 prindel_phases

* Load phi1 with its 17 switches
xsw1_0 sw1_a0 sw1_b0 phi1 phi1b vdd 0 prindel_tg
csw1_a0 sw1_a0 0 10f
csw1_b0 sw1_b0 0 10f
xsw1_1 sw1_a1 sw1_b1 phi1 phi1b vdd 0 prindel_tg
csw1_a1 sw1_a1 0 10f
csw1_b1 sw1_b1 0 10f
xsw1_2 sw1_a2 sw1_b2 phi1 phi1b vdd 0 prindel_tg
csw1_a2 sw1_a2 0 10f
csw1_b2 sw1_b2 0 10f
xsw1_3 sw1_a3 sw1_b3 phi1 phi1b vdd 0 prindel_tg
csw1_a3 sw1_a3 0 10f
csw1_b3 sw1_b3 0 10f
xsw1_4 sw1_a4 sw1_b4 phi1 phi1b vdd 0 prindel_tg
csw1_a4 sw1_a4 0 10f
csw1_b4 sw1_b4 0 10f
xsw1_5 sw1_a5 sw1_b5 phi1 phi1b vdd 0 prindel_tg
csw1_a5 sw1_a5 0 10f
csw1_b5 sw1_b5 0 10f
xsw1_6 sw1_a6 sw1_b6 phi1 phi1b vdd 0 prindel_tg
csw1_a6 sw1_a6 0 10f
csw1_b6 sw1_b6 0 10f
xsw1_7 sw1_a7 sw1_b7 phi1 phi1b vdd 0 prindel_tg
csw1_a7 sw1_a7 0 10f
csw1_b7 sw1_b7 0 10f
xsw1_8 sw1_a8 sw1_b8 phi1 phi1b vdd 0 prindel_tg
csw1_a8 sw1_a8 0 10f
csw1_b8 sw1_b8 0 10f
xsw1_9 sw1_a9 sw1_b9 phi1 phi1b vdd 0 prindel_tg
csw1_a9 sw1_a9 0 10f
csw1_b9 sw1_b9 0 10f
xsw1_10 sw1_a10 sw1_b10 phi1 phi1b vdd 0 prindel_tg
csw1_a10 sw1_a10 0 10f
csw1_b10 sw1_b10 0 10f
xsw1_11 sw1_a11 sw1_b11 phi1 phi1b vdd 0 prindel_tg
csw1_a11 sw1_a11 0 10f
csw1_b11 sw1_b11 0 10f
xsw1_12 sw1_a12 sw1_b12 phi1 phi1b vdd 0 prindel_tg
csw1_a12 sw1_a12 0 10f
csw1_b12 sw1_b12 0 10f
xsw1_13 sw1_a13 sw1_b13 phi1 phi1b vdd 0 prindel_tg
csw1_a13 sw1_a13 0 10f
csw1_b13 sw1_b13 0 10f
xsw1_14 sw1_a14 sw1_b14 phi1 phi1b vdd 0 prindel_tg
csw1_a14 sw1_a14 0 10f
csw1_b14 sw1_b14 0 10f
xsw1_15 sw1_a15 sw1_b15 phi1 phi1b vdd 0 prindel_tg
csw1_a15 sw1_a15 0 10f
csw1_b15 sw1_b15 0 10f
xsw1_16 sw1_a16 sw1_b16 phi1 phi1b vdd 0 prindel_tg
csw1_a16 sw1_a16 0 10f
csw1_b16 sw1_b16 0 10f

* Load phi1e with its 4 switches
xsw1e_0 sw1e_a0 sw1e_b0 phi1e phi1eb vdd 0 prindel_tg
csw1e_a0 sw1e_a0 0 10f
csw1e_b0 sw1e_b0 0 10f
xsw1e_1 sw1e_a1 sw1e_b1 phi1e phi1eb vdd 0 prindel_tg
csw1e_a1 sw1e_a1 0 10f
csw1e_b1 sw1e_b1 0 10f
xsw1e_2 sw1e_a2 sw1e_b2 phi1e phi1eb vdd 0 prindel_tg
csw1e_a2 sw1e_a2 0 10f
csw1e_b2 sw1e_b2 0 10f
xsw1e_3 sw1e_a3 sw1e_b3 phi1e phi1eb vdd 0 prindel_tg
csw1e_a3 sw1e_a3 0 10f
csw1e_b3 sw1e_b3 0 10f

* Load phi2e with its 4 switches
xsw2e_0 sw2e_a0 sw2e_b0 phi2e phi2eb vdd 0 prindel_tg
csw2e_a0 sw2e_a0 0 10f
csw2e_b0 sw2e_b0 0 10f
xsw2e_1 sw2e_a1 sw2e_b1 phi2e phi2eb vdd 0 prindel_tg
csw2e_a1 sw2e_a1 0 10f
csw2e_b1 sw2e_b1 0 10f
xsw2e_2 sw2e_a2 sw2e_b2 phi2e phi2eb vdd 0 prindel_tg
csw2e_a2 sw2e_a2 0 10f
csw2e_b2 sw2e_b2 0 10f
xsw2e_3 sw2e_a3 sw2e_b3 phi2e phi2eb vdd 0 prindel_tg
csw2e_a3 sw2e_a3 0 10f
csw2e_b3 sw2e_b3 0 10f

* Load phi2 with its 7 switches
xsw2_0 sw2_a0 sw2_b0 phi2 phi2b vdd 0 prindel_tg
csw2_a0 sw2_a0 0 10f
csw2_b0 sw2_b0 0 10f
xsw2_1 sw2_a1 sw2_b1 phi2 phi2b vdd 0 prindel_tg
csw2_a1 sw2_a1 0 10f
csw2_b1 sw2_b1 0 10f
xsw2_2 sw2_a2 sw2_b2 phi2 phi2b vdd 0 prindel_tg
csw2_a2 sw2_a2 0 10f
csw2_b2 sw2_b2 0 10f
xsw2_3 sw2_a3 sw2_b3 phi2 phi2b vdd 0 prindel_tg
csw2_a3 sw2_a3 0 10f
csw2_b3 sw2_b3 0 10f
xsw2_4 sw2_a4 sw2_b4 phi2 phi2b vdd 0 prindel_tg
csw2_a4 sw2_a4 0 10f
csw2_b4 sw2_b4 0 10f
xsw2_5 sw2_a5 sw2_b5 phi2 phi2b vdd 0 prindel_tg
csw2_a5 sw2_a5 0 10f
csw2_b5 sw2_b5 0 10f
xsw2_6 sw2_a6 sw2_b6 phi2 phi2b vdd 0 prindel_tg
csw2_a6 sw2_a6 0 10f
csw2_b6 sw2_b6 0 10f

* Load phi2 with the DAC gating
xgate0 phi2 vdd 0 0 vdd vdd gate0 sky130_fd_sc_hd__nand2_1
xgate1 phi2 vdd 0 0 vdd vdd gate1 sky130_fd_sc_hd__nand2_1
xgate2 phi2 vdd 0 0 vdd vdd gate2 sky130_fd_sc_hd__nand2_1
xgate3 phi2 vdd 0 0 vdd vdd gate3 sky130_fd_sc_hd__nand2_1

* Load phi1 with the comparator clock, inputs held apart
xcomp phi1 cmpp cmpn cmpq cmpqb vdd 0 prindel_comp
vcmpp cmpp 0 0.905
vcmpn cmpn 0 0.895

* Add wire on every output
cwphi1 phi1 0 20f
cwphi1b phi1b 0 20f
cwphi1e phi1e 0 20f
cwphi1eb phi1eb 0 20f
cwphi2 phi2 0 20f
cwphi2b phi2b 0 20f
cwphi2e phi2e 0 20f
cwphi2eb phi2eb 0 20f

.tran 0.1n 5020n

.control
run

* Measure every hand-over after the start-up cycles, ending family first in edge[]
let edge = vector(8)
let c = 2
while c lt 8
  let tstart = c*625e-9
  let tr = -1
  let tf = -1
  meas tran tr when v(clk)=half rise=1 td=tstart
  meas tran tf when v(clk)=half fall=1 td=tstart
  let hand = 0
  while hand lt 2
    let e0 = -1
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    let e5 = -1
    let e6 = -1
    let e7 = -1
    if hand eq 0
      * Hand over from phase 2 to phase 1 at clk rise
      let tedge = tr
      meas tran e0 when v(phi2)=half fall=1 td=tedge
      meas tran e1 when v(phi2b)=half rise=1 td=tedge
      meas tran e2 when v(phi2e)=half fall=1 td=tedge
      meas tran e3 when v(phi2eb)=half rise=1 td=tedge
      meas tran e4 when v(phi1)=half rise=1 td=tedge
      meas tran e5 when v(phi1b)=half fall=1 td=tedge
      meas tran e6 when v(phi1e)=half rise=1 td=tedge
      meas tran e7 when v(phi1eb)=half fall=1 td=tedge
    else
      * Hand over from phase 1 to phase 2 at clk fall
      let tedge = tf
      meas tran e0 when v(phi1)=half fall=1 td=tedge
      meas tran e1 when v(phi1b)=half rise=1 td=tedge
      meas tran e2 when v(phi1e)=half fall=1 td=tedge
      meas tran e3 when v(phi1eb)=half rise=1 td=tedge
      meas tran e4 when v(phi2)=half rise=1 td=tedge
      meas tran e5 when v(phi2b)=half fall=1 td=tedge
      meas tran e6 when v(phi2e)=half rise=1 td=tedge
      meas tran e7 when v(phi2eb)=half fall=1 td=tedge
    end
    let edge[0] = e0
    let edge[1] = e1
    let edge[2] = e2
    let edge[3] = e3
    let edge[4] = e4
    let edge[5] = e5
    let edge[6] = e6
    let edge[7] = e7

    * Print -1 for a hand-over with a missing edge, so it fails every target. The skew
    * covers the rising family and each falling output against its complement.
    let gap = -1
    let lead = -1
    let leadb = -1
    let skew = -1
    if tedge lt 0
      echo "error: clk edge missing in cycle $&c"
    else
      if vecmin(edge) lt tedge
        echo "error: phase edge missing in cycle $&c"
      else
        let gap = (vecmin(edge[4,7]) - vecmax(edge[0,3]))*1e9
        let lead = (e0 - e2)*1e9
        let leadb = (e1 - e3)*1e9
        let spread = vector(3)
        let spread[0] = vecmax(edge[4,7]) - vecmin(edge[4,7])
        let spread[1] = abs(e0 - e1)
        let spread[2] = abs(e2 - e3)
        let skew = vecmax(spread)*1e9
      end
    end
    echo "gap_ns = $&gap"
    echo "lead_ns = $&lead"
    echo "lead_ns = $&leadb"
    echo "skew_ns = $&skew"
    let hand = hand + 1
  end
  let c = c + 1
end

* Average the generator current over the six measured cycles
let iavg = 1
meas tran iavg avg i(vphases) from=1250n to=5000n
let ua = -iavg*1e6
if iavg gt 0
  echo "error: supply current not measured"
  let ua = -1
end
echo "phases_ua = $&ua"
.endc
.end
