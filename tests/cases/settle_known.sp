* settle known answer: an ideal integrator with a known time constant in each direction

* The test fills in @STEPS@, @MEASURE@, @TAUFALL@ and @TAURISE@ (s). In each phase 2 the
* output moves to y1 + 0.2 V (u - v) through a single pole, tau_fall when v = +1 and
* tau_rise when v = -1, so the 0.1 % band is reached tau ln 1000 after phi2e rises and each
* step leaves exp(-window/tau) of itself where a normal phi2e starts to fall.
.param vdd=1.8 period=625n lead=3n gap=7n taufall=@TAUFALL@ taurise=@TAURISE@
.include @STEPS@
.model ideal sw vt=0.9 vh=0 ron=1 roff=1e12

* phases with 0.5 ns edges, phi1 masked and phi2e held high while keep is low
brst rst 0 v=v(rsts)
vc1 c1 0 pulse(0 {vdd} {period/2+gap} 0.5n 0.5n {period/2-gap-0.5n} {period})
vc2e c2e 0 pulse(0 {vdd} {gap} 0.5n 0.5n {period/2-gap-lead-0.5n} {period})
bphi1 phi1 0 v=v(c1)*v(keep)/{vdd}
bphi2e phi2e 0 v={vdd}-({vdd}-v(c2e))*v(keep)/{vdd}

* input and output held in phi1, and the target of the next phase 2
su u uh phi1 0 ideal
cuh uh 0 1p
sy y1 y1h phi1 0 ideal
cy1h y1h 0 1p
btarget target 0 v=v(y1h)+0.2*(v(uh)-(2*v(ds)/{vdd}-1))

* phase 2 through one of two resistors onto 1 pF, chosen by the decision
bfall on_fall 0 v=v(phi2e)*v(ds)/{vdd}
brise on_rise 0 v=v(phi2e)*({vdd}-v(ds))/{vdd}
rfall target nfall {taufall/1p}
sfall nfall y1 on_fall 0 ideal
rrise target nrise {taurise/1p}
srise nrise y1 on_rise 0 ideal
cy1 y1 0 1p
* a DC path for the operating point, 100 s on 1 pF
rdc y1 0 1e14
by1p y1p 0 v=0.9+v(y1)/2
by1n y1n 0 v=0.9-v(y1)/2

.tran 1n {tend}
.include @MEASURE@
.end
