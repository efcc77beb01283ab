* noise_check: stored first-integrator noise from gate sources in phi2

.param period=625n
.include int1_fixture.spice
.include phases_fixture.spice

* clock from a slow edge at T/2, reset through the first cycle
vclk clks 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst rsts 0 pwl(0 {vdd} {1.5*period+50n} {vdd} {1.5*period+51n} 0)
vd ds 0 {vdd}

* input shorted at the common mode, references tied to it
vin vins 0 0.9
vinps vinps vins 0
vinns vinns vins 0
vref vrefs 0 0.9
vrps vrps vrefs 0
vrns vrns vrefs 0

* gate noise gated to phi2, sequences from the script
bgatep noisep 0 v = {noise_scale}*v(sequencep)*0.5*(1+tanh((v(phi2)-{vdd/2})/0.05))
bgaten noisen 0 v = {noise_scale}*v(sequencen)*0.5*(1+tanh((v(phi2)-{vdd/2})/0.05))

.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(y1p) v(y1n) v(xi1.xp) v(xi1.xn) v(phi2e)
.tran 2n {noise_stop}

.control
run
wrdata noise_check.txt v(y1p) v(y1n) v(xi1.xp) v(xi1.xn) v(phi2e)
let noise_check_done = 1
print noise_check_done
.endc
.end
