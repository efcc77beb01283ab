* Settle stimulus: eight steps from the operating state

* Cycle k samples in phi1 from (k + 1/2) T and integrates in phi2 from (k + 1) T. The decision
* toggles at every phi1 after the reset, so v = -1 in odd cycles and +1 in even ones, and at
* u = 0 y1 alternates between 0 and 0.2 V (or -0.2 V and 0) at the running common mode.
* Each step's phase 2 is held for 3.5 T by masking three phi1, and each step but the
* full-scale ones is undone in the cycle after it, so every step starts from y1 = +-0.2 V.
* A step of the same decision as the one before follows it 5 + recover cycles later, a step
* of the other decision 4 + recover (recover even).
.param recover=2
.param step1=40 step2={step1+4+recover} step3={step2+5+recover} step4={step3+5+recover}
+ step5={step4+5+recover} step6={step5+4+recover} step7={step6+5+recover} step8={step7+5+recover}
.param tend={(step8+5)*period}

* reset released in phi1 of cycle 1
* The common-mode path then takes about 40 cycles to bring the outputs from the summing-node
* level (0.5 V at ss_cold) to their running level.
vrst rsts 0 pwl(0 {vdd} {1.5*period+50n} {vdd} {1.5*period+51n} 0)

* decision toggled by phi1, low through the reset
* A kit flip-flop as the toggle lost its alternation at reltol 1e-3 at ss_cold and at 1e-4
* at ff_hot, so the bench drives the decision buffers from an event-driven toggle.
asense [phi1 rst] [edge clear] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2})
aenable enable level_high
.model level_high d_pullup
adisable disable level_low
.model level_low d_pulldown
atoggle enable edge disable clear state state_bar toggle
.model toggle d_tff
adrive [state] [ds] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* phi1 masked over each held phase 2, from mid phase 2 to mid phase 2
vkeep keep 0 pwl(0 {vdd}
+ {(step1+1.25)*period} {vdd} {(step1+1.25)*period+1n} 0 {(step1+4.25)*period} 0 {(step1+4.25)*period+1n} {vdd}
+ {(step2+1.25)*period} {vdd} {(step2+1.25)*period+1n} 0 {(step2+4.25)*period} 0 {(step2+4.25)*period+1n} {vdd}
+ {(step3+1.25)*period} {vdd} {(step3+1.25)*period+1n} 0 {(step3+4.25)*period} 0 {(step3+4.25)*period+1n} {vdd}
+ {(step4+1.25)*period} {vdd} {(step4+1.25)*period+1n} 0 {(step4+4.25)*period} 0 {(step4+4.25)*period+1n} {vdd}
+ {(step5+1.25)*period} {vdd} {(step5+1.25)*period+1n} 0 {(step5+4.25)*period} 0 {(step5+4.25)*period+1n} {vdd}
+ {(step6+1.25)*period} {vdd} {(step6+1.25)*period+1n} 0 {(step6+4.25)*period} 0 {(step6+4.25)*period+1n} {vdd}
+ {(step7+1.25)*period} {vdd} {(step7+1.25)*period+1n} 0 {(step7+4.25)*period} 0 {(step7+4.25)*period+1n} {vdd}
+ {(step8+1.25)*period} {vdd} {(step8+1.25)*period+1n} 0 {(step8+4.25)*period} 0 {(step8+4.25)*period+1n} {vdd})

* fine accuracy from the sampling phase of each step to the end of its held phase 2
vfine fine 0 pwl(0 0
+ {(step1+0.5)*period} 0 {(step1+0.5)*period+1n} 1 {(step1+4.4)*period} 1 {(step1+4.4)*period+1n} 0
+ {(step2+0.5)*period} 0 {(step2+0.5)*period+1n} 1 {(step2+4.4)*period} 1 {(step2+4.4)*period+1n} 0
+ {(step3+0.5)*period} 0 {(step3+0.5)*period+1n} 1 {(step3+4.4)*period} 1 {(step3+4.4)*period+1n} 0
+ {(step4+0.5)*period} 0 {(step4+0.5)*period+1n} 1 {(step4+4.4)*period} 1 {(step4+4.4)*period+1n} 0
+ {(step5+0.5)*period} 0 {(step5+0.5)*period+1n} 1 {(step5+4.4)*period} 1 {(step5+4.4)*period+1n} 0
+ {(step6+0.5)*period} 0 {(step6+0.5)*period+1n} 1 {(step6+4.4)*period} 1 {(step6+4.4)*period+1n} 0
+ {(step7+0.5)*period} 0 {(step7+0.5)*period+1n} 1 {(step7+4.4)*period} 1 {(step7+4.4)*period+1n} 0
+ {(step8+0.5)*period} 0 {(step8+0.5)*period+1n} 1 {(step8+4.4)*period} 1 {(step8+4.4)*period+1n} 0)

* input u in units of full scale, changed while the input gates are open and after the
* final level is read: the step, then its undoing in the next cycle
* step1 (u = -1 at v = +1) and step5 (u = +1 at v = -1) are the full-scale steps, and the
* others give u - v of +-1, +-0.5 and +-0.25 for the model's table.
vu u 0 pwl(0 0
+ {(step1+0.25)*period} 0 {(step1+0.25)*period+1n} -1 {(step1+4.4)*period} -1 {(step1+4.4)*period+1n} 0
+ {(step3+0.25)*period} 0 {(step3+0.25)*period+1n} -0.5 {(step3+4.4)*period} -0.5
+ {(step3+4.4)*period+1n} 0.5 {(step3+5.25)*period} 0.5 {(step3+5.25)*period+1n} 0
+ {(step4+0.25)*period} 0 {(step4+0.25)*period+1n} -0.75 {(step4+4.4)*period} -0.75
+ {(step4+4.4)*period+1n} 0.75 {(step4+5.25)*period} 0.75 {(step4+5.25)*period+1n} 0
+ {(step5+0.25)*period} 0 {(step5+0.25)*period+1n} 1 {(step5+4.4)*period} 1 {(step5+4.4)*period+1n} 0
+ {(step7+0.25)*period} 0 {(step7+0.25)*period+1n} 0.5 {(step7+4.4)*period} 0.5
+ {(step7+4.4)*period+1n} -0.5 {(step7+5.25)*period} -0.5 {(step7+5.25)*period+1n} 0
+ {(step8+0.25)*period} 0 {(step8+0.25)*period+1n} 0.75 {(step8+4.4)*period} 0.75
+ {(step8+4.4)*period+1n} -0.75 {(step8+5.25)*period} -0.75 {(step8+5.25)*period+1n} 0)
binp vinps 0 v=0.9+0.4*v(u)
binn vinns 0 v=0.9-0.4*v(u)
vrp vrps 0 1.3
vrn vrns 0 0.5

* edge levels
vmid mid 0 {vdd/2}
vhigh high 0 {0.95*vdd}
