* offset: input-referred offset of the first integrator

.param period=625n
.include int1_fixture.spice
.include phases_fixture.spice

* input shorted at the common mode
vin vins 0 0.9
vinps vinps vins 0
vinns vinns vins 0

.include offset_measure.spice
.end
