* sample known answer: ideal switches, RC input and a planted top-node capacitance

* The test fills in @MEASURE@, @OFFSET@ and @KICK@ (V). Each bottom plate settles from the
* last reference through rin with tau = rin*(cs + ck), so Cs1 holds a known share of that
* reference when phi1e opens, and the p plate settles the offset above its source. Then a
* kick through ck moves the floating plates, which the held reading must not see.
.param vdd=1.8 period=625n rin=65k cs=500f ctop=50f ck=100f
.model ideal sw vt=0.9 vh=0 ron=1 roff=1e12

* phases with 0.5 ns edges, phi1e falls 4 ns ahead of phi1
vphi1 phi1 0 pulse(0 {vdd} {period/2+5n} 0.5n 0.5n {period/2-10.5n} {period})
vphi1e phi1e 0 pulse(0 {vdd} {period/2+4n} 0.5n 0.5n {period/2-13.5n} {period})
vphi1eb phi1eb 0 pulse({vdd} 0 {period/2+4n} 0.5n 0.5n {period/2-13.5n} {period})
vphi2 phi2 0 pulse(0 {vdd} 5n 0.5n 0.5n {period/2-10.5n} {period})
vphi2e phi2e 0 pulse(0 {vdd} 4n 0.5n 0.5n {period/2-13.5n} {period})

* decision toggling every cycle, as in the bench
vd d 0 pulse(0 {vdd} {0.5*period+50n} 1n 1n {period-1n} {2*period})
benp enp 0 v = v(phi2)*v(d)/1.8
benn enn 0 v = v(phi2)*(1.8 - v(d))/1.8

* input levels of the bench, two cycles a level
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
vrp vrefp 0 1.3
vrn vrefn 0 0.5
vtop vb 0 0.5

* input resistors and gates
voffset vinpo vinps @OFFSET@
rinp vinpo inp {rin-1}
rinn vinns inn {rin-1}
sip inp b1p phi1 0 ideal
sin inn b1n phi1 0 ideal

* DAC in phi2, v = +1 puts vrefp on the p plate
spp vrefp b1p enp 0 ideal
snn vrefn b1n enp 0 ideal
spn vrefn b1p enn 0 ideal
snp vrefp b1n enn 0 ideal

* kick on the p plate once phi1e has opened, gone again in phi2
ckp b1p kickp {ck}
ckn b1n 0 {ck}
vkick kickp 0 pulse(0 @KICK@ {period-8.5n} 0.5n 0.5n {period/4} {period})

.subckt sampler botp botn vb phi1e phi2e
csp tsp botp {cs}
csn tsn botn {cs}
ctp tsp 0 {ctop}
ctn tsn 0 {ctop}
stp1 tsp vb phi1e 0 ideal
stn1 tsn vb phi1e 0 ideal
stp2 tsp vb phi2e 0 ideal
stn2 tsn vb phi2e 0 ideal
.ends
xi1 b1p b1n vb phi1e phi2e sampler

.option reltol=1e-5
.tran 1n {20.2*period}
.include @MEASURE@
.end
