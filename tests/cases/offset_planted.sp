* offset known answer: a planted gate source, input source or Ccm plate capacitance

* The test fills in @ROOT@, @PDK_ROOT@, @AMP1@, @INT1@, @GATE_MV@ and @INPUT_MV@. @AMP1@
* is prindel_amp1 or a copy whose inverter A takes its gates from xp + vgate, and @INT1@
* is prindel_int1 or a copy with extra capacitance across some of its Ccm.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @AMP1@
.include @ROOT@/spice/prindel_tg.spice
.include @ROOT@/spice/prindel_phases.spice
.include @ROOT@/spice/prindel_amp2.spice
.include @INT1@
.temp 27
.param vdd=1.8 period=625n vgate=@GATE_MV@m vinput=@INPUT_MV@m
.include @ROOT@/benches/int1_fixture.spice
.include @ROOT@/benches/phases_fixture.spice

* input shorted at the common mode but for the planted input source
vin vins 0 0.9
vinps vinps vins {vinput}
vinns vinns vins 0

.include @ROOT@/benches/offset_measure.spice
.end
