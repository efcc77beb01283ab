* sample: charge held on Cs1 after either reference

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

* reltol 1e-4 is 40 uV on a 0.4 V plate step, 0.005 % of full scale
.option reltol=1e-5
.tran 10n {20.2*period}
.include sample_measure.spice
.end
