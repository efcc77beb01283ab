# Prindel datasheet

Prindel is a second-order, 1-bit switched-capacitor delta-sigma modulator for SKY130 at 1.8 V. You feed it a differential input of up to ±0.8 V and a 1.6 MHz clock, and it returns a bitstream whose density of ones carries the input over an 8 kHz band (oversampling ratio 100). It is meant for the phase-current and vibration channels of a motor-drive controller, where offset and matching matter most. A small controller registers the bitstream for your SoC and flags when it is ready and when the input is over range.

Both integrators are built on the self-biased digital inverter amplifier. Two main inverters and one biasing inverter, all equal, sit between rails VH and VL that a pfet and nfet feedback pair (M1, M2) set from the biasing inverter's trip point VB. Anti-parallel pfet pseudo-resistors hold each summing node at VB when the clock is stopped, and a common-mode-only switched-capacitor path (Ccm) centres each integrator's outputs at 0.9 V. The loop is Boser-Wooley with both integrators delaying:

    y1[n+1] = y1[n] + a1 (u[n] - v[n])         a1 = Cs1/Cf1 = 0.25
    y2[n+1] = y2[n] + a2 (y1[n] - b2 v[n])     a2 = Cs2/Cf2 = 0.5, b2 = Cd2/Cs2 = 0.5
    v[n]    = sign(y2[n])

![Block diagram](block_diagram.png)

## Pins

| Pin | Block | Direction | Level or function |
|---|---|---|---|
| vdd, vss | core | supply | 1.8 V (1.62 to 1.98 V) |
| vdda1, vdda2 | core | supply | 1.8 V for the first and second amplifiers; tie both to vdd |
| vinp, vinn | core | analog in | common mode 0.9 V, ±0.4 V a side at full scale |
| vrefp, vrefn | core | analog in | 1.3 V and 0.5 V from an off-IP reference |
| clk | core, controller | digital in | 1.6 MHz, duty 50 ± 1 % |
| rst | core, controller | digital in | high: integrators held in reset, controller cleared |
| bit | core | digital out | 1 for v = +1; changes after the rising clk edge, later as the comparator's input nears zero, and is stable at the falling clk edge, where prindel_ctrl registers it |
| bitstream | controller | digital in | connect to the core's bit |
| dout, ready, over | controller | digital out | see Controller |

The core and the controller must share one rst, so that ready counts from the integrators' release.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd, vdda1, vdda2 | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock | 1.6 MHz, duty 49 to 51 %, edges as from a sky130_fd_sc_hd__buf_2 |
| Input common mode | 0.9 V, within ±25 mV of the references' mean |
| Input source | up to 1 kOhm a side |
| Reference source | up to 200 Ohm a side |
| bit load | one sky130_fd_sc_hd__dfxtp_1 input and its wire |

## Electrical characteristics

Every figure below was simulated in ngspice on the SKY130 kit, at the corners tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, res and cap high) and ff_hot (ff, 125 C, 1.98 V, res and cap low). The Source column says whether a figure comes from the real-number model, the schematic, or the extracted layout of the drawn cells (the first integrator with its amplifier and switches, and the second amplifier). Benches that also hold an undrawn block (the phase generator, the comparator, the DACs and the second integrator's capacitors) simulate those on their schematics. The Run column names the bench of signoff/prindel.toml that made the figure.

| Parameter | Conditions | Result | Limit | Corner | Source | Run |
|---|---|---|---|---|---|---|
| SNDR | -6 dBFS, 1 kHz, 8 kHz band, 65536 cycles, lowest of eight seeds | 77.3 dB, mean 77.8, spread 0.7 (77.8 at tt, 77.4 at ss_cold) | at least 68 dB | ff_hot | model, parameters from the extracted first integrator and amplifiers | model |
| Peak SNDR | -2 dBFS, as above | 79.7 dB | none | tt | model | `make sweep` |
| SNDR of 0 dB | as above | below -80 dBFS (6.8 dB at -80 dBFS) | none | tt | model | `make sweep` |
| Noise, SNR at -6 dBFS | kT/C of Cs1 and both Ccm, amplifier in-band and folded wideband noise | 81.2 dB (83.1 at tt, 84.5 at ss_cold), an estimate from .noise and kT/C | none | ff_hot | .noise on the extracted amplifiers, kT/C | model |
| SNDR, whole modulator | -6 dBFS, 2343.75 Hz, 2048 cycles, noiseless transient | 82.7 dB (the ideal loop reads 78.8 dB on the same record) | at least 68 dB | tt | extracted first integrator and amplifiers | mod_sine |
| Bitstream density | DC input +0.25 of full scale, 256 cycles | 0.625 | 0.605 to 0.645 | every corner | extracted | mod_dc |
| Model against transistors | 256-cycle density at u = -0.5, 0, +0.5 | 0.39 % of full-scale range | at most 2 % | tt | model and extracted | agree |
| Model's next y1 from the transistors' states | RMS over 256 cycles, 3 inputs | 0.027 % of the reference | at most 0.1 % | tt | model and extracted | agree |
| Model's next y2 from the transistors' states | as above | 0.646 % of the reference | at most 1 % | tt | model and extracted | agree |
| Input offset, untrimmed | mean ± 3 sigma of 30 mismatch samples, references at 1.3 and 0.5 V, decision alternating every cycle | -2.58 to +2.72 mV (-2.61 to +2.80 mV over 100 samples, `make offset-mc`) | ±4 mV | tt | extracted first integrator | offset |
| First-integrator settling to 0.1 % | full-scale step in either direction from the running common mode, from the start of phi2 | 237.6 ns | at most 290 ns | ss_cold | extracted | settle |
| Amplifier DC gain | 0.9 V out | 43.6 to 48.1 dB | at least 30 dB | every corner | extracted amplifiers | amp_dc |
| Lowest amplifier gain | 0.9 ± 0.3 V out | 41.3 dB | at least 30 dB | ff_hot | extracted amplifiers | amp_dc |
| Integrator loop phase margin | integration phase, differential and common mode | 81.1 deg | at least 60 deg | tt | extracted amplifiers | loop_pm |
| Amplifier start-up | from a dead supply to a bias within 5 % of final | 6.95 us | at most 20 us | ss_cold | extracted | startup |
| Output common-mode shift | input common mode ±25 mV from the references' | -56.2 to +45.0 mV | ±100 mV | every corner | extracted | cm |
| Summing-node leak | clock stopped, output 0.9 ± 0.35 V | 0.037 nA, an upper bound set by the simulator's gmin | at most 1.1 nA | ff_hot | extracted | leak |
| Cs1 sampling error | charge held when phi1e opens, after either reference, nine levels over the input range | 0.0028 % of full scale | at most 0.1 % | ss_cold | extracted | sample |
| Its part that follows the input level | mean of the readings after either reference at one level | 0.0028 % of full scale | at most 0.005 % | ss_cold | extracted | sample |
| Quantizer decision time | 1 mV input, clock edge to output | 13.1 ns | at most 20 ns | ss_cold | schematic | comp |

Each figure was taken from the clean-clone sign-off run of this version (`signoff run` on signoff/prindel.toml and signoff/int1.toml), and you can repeat any of them with `signoff sim signoff/prindel.toml BENCH --corner CORNER`. The worst corner is given, and the other corners where they help. The specification also sets a stretch SNDR of 76 dB, which the model meets at every corner (77.3 dB at ff_hot), and a stretch offset of ±2 mV, which the first integrator misses (-2.58 to +2.72 mV at tt). Restarted every cycle from the transistors' states on the mod_sine record, the model's in-band prediction error lies 14.3 dB under the transistors' noise and distortion at ss_cold and 22.7 dB at ff_hot, against 6 dB (`make model-check`, doc/model-check.md). At ss_cold the input's bottom plates lag a moving input by up to 22.7 ns near mid-scale, which gives the transistor modulator a third harmonic that the model now carries.

The noise in the model is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model adds one Gaussian draw a cycle at the first integrator's input, with a fixed seed. Its variance is the sampling-phase kT/C of Cs1 and both Ccm of an input, the amplifier's input noise over 24 Hz to 8 kHz from .noise (flicker included, times (Cs1 + 2 Ccm)/Cs1), and the summing node's noise over 1 kHz to 1 GHz from .noise of the first integrator's integration-phase loop, times (Cs1 + 2 Ccm)/Cs1, because only the charge that Cs1 and the two Ccm top plates carry away when phi2e opens stays in the integrator. A transient with seeded gate sources on the extracted first integrator stored 94.4 uV a cycle at the input at tt and 112.7 uV at ff_hot, where the summing-node referral gives 88.8 and 99.9 uV and the former referral from the output 308.1 and 370.4 uV (`make noise-check`, run before the Ccm top plates were joined to Cs1's and not repeated since). The summing-node leak comes from DC points that converge only through the simulator's gmin stepping, so the leak figure and the model's leak are upper bounds.

## Timing

The phase generator turns clk into two non-overlapping phases with early twins. phi1 follows clk high and phi2 clk low, with a gap of 4 to 15 ns between them (6.5 to 8.3 ns over the corners, phases, schematic), and each early phase (phi1e, phi2e) falls 1.5 to 6 ns ahead of its late twin (3.0 to 4.0 ns, phases, schematic), so the summing-node switches open first. The comparator decides at the start of phi1 on y2, which is held during phi1, and the SR latch keeps the decision through phi2.

| Signal | Timing |
|---|---|
| bit | changes after the rising clk edge, later as the comparator's input nears zero, and is stable at the falling clk edge, where prindel_ctrl registers it. For a 1 mV input at ss_cold the comparator's output moves 25.4 to 26.3 ns after the clock's edge, of which phi1 takes 13.3 ns and the decision 12.2 to 13.1 ns (comp, schematic, timed from the clock source ahead of clk's buffer to the latch output ahead of bit's buffer) |
| dout | registered on the falling clk edge, held for one period |
| ready | rises on the 65th rising clk edge after rst is released, counting the first edge after the release as the 1st, low at once when rst rises (logic) |
| over | held low until 128 bits have entered after the release, then high while the last 128 bits hold 124 or more ones or 4 or fewer (logic) |

## Power

Power is drawn from vdd, vdda1 and vdda2 together, phase generator included, with the modulator running at u = +0.25 (mod_dc, extracted first integrator and amplifiers). The specification judges it at tt only.

| Corner | Power | Run |
|---|---|---|
| tt (27 C, 1.8 V) | 379.4 uW, limit 500 uW | mod_dc |
| ss_cold (-40 C, 1.62 V) | 20.0 uW | mod_dc |
| ff_hot (125 C, 1.98 V) | 1589.5 uW | mod_dc |

The spread follows the self-biased inverters, which run in weak inversion when slow and cold and in strong inversion when fast and hot.

## Controller

prindel_ctrl (rtl/prindel_ctrl.sv, sky130_fd_sc_hd) is clocked by clk and reset by rst, which it applies at once and releases through a two-stage synchroniser. It never drives the core.

| Port | Direction | Width | Reset value | Meaning |
|---|---|---|---|---|
| clk | in | 1 | | modulator clock, 1.6 MHz |
| rst | in | 1 | | SoC reset, active high, shared with the core |
| bitstream | in | 1 | | the core's bit |
| dout | out | 1 | 0 | bitstream registered on the falling clk edge |
| ready | out | 1 | 0 | high from the 65th rising edge after the release |
| over | out | 1 | 0 | over-range of the last 128 bits, as in Timing |

| Register | Width | Reset value | Contents |
|---|---|---|---|
| window | 128 | alternating 0 and 1 (64 ones) | the last 128 values of dout |
| ones | 8 | 64 | ones in window |
| entered | 8 | 0 | bits entered since the release, held at 128 |
| sync | 2 | 11 | reset synchroniser |

The window is preset to alternating bits because a window of zeros reads as under-range, which would raise over at every reset. Every output is known from the first clock edge of reset.

The controller was taken through the kit's stock OpenROAD flow (sky130hd, flow/run_flow.sh) and timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 % derate. The constraints (flow/constraint.sdc) take a 625 ns period, bit arriving up to 26.3 ns after the rising edge (the comparator bench's figure for 1 mV at ss_cold) at a register clocked on the falling edge, the outputs required 100 ns before the next rising edge, and the reset port bounded at 20 ns.

| Figure | Result | Run |
|---|---|---|
| Cells after synthesis | 215, 4354 um2 | flow |
| Die at 40 % utilisation | 106.3 x 106.3 um | flow |
| Routing, DRC and antenna violations | 0 | flow |
| Worst setup slack | 19.792 ns (slow) | flow |
| Worst hold slack | 0.085 ns (fast) | flow |
| Failures of the self-checking bench and the reset test | 0 | logic |

The self-checking bench drives the controller from the real-number model at 0 and ±0.9 of full scale, at ±1.05 of full scale, with a -1 dBFS sine and with slow ramps, and resets both in the middle of a stream. The reset test applies 400 random resets to the controller alone in Icarus and fails on any unknown output.

## Layout

![Drawn first integrator](int1_layout.png)

The first integrator is drawn (layout/prindel_layout.py, a klayout.db script) and passes the kit's DRC and LVS in `signoff run signoff/int1.toml`, which also extracts it and runs its settling bench on the extracted netlist.

| Cell | Size | Contents |
|---|---|---|
| prindel_int1 | 119.0 x 226.7 um | capacitor array, amp1 and 22 switches |
| prindel_amp1 | 32.7 x 96.0 um | the first amplifier |
| prindel_amp2 | 37.0 x 31.8 um | the second amplifier, drawn so that its gain is judged extracted |
| prindel_tg | 1.7 x 9.1 um | the transmission gate that every switch repeats |

The 44 unit capacitors of 125 fF (Cs1, Cf1 and the four Ccm of both sides) sit in a common-centroid array of 8 x 10 units with a ring of dummy units, so that the ratios a1 and Ccm/Cs1 hold across the array. The Cf rows follow ABBABAAB upwards, and every lane runs as far as its partner's, so the p and n sides carry nearly equal wiring capacitance in the extracted integrator (154.6 fF on xp against 155.4 fF on xn, 219.0 fF on yp against 217.3 fF on yn, summed from the extracted netlist of the settle run before the common-mode quad and the tap straps were redrawn; xp reads 156.0 fF after them). The four Ccm form a common-centroid quad at the top of the array (xcpa and xcpb over xcnb and xcna) with top-plate lanes of equal reach and two short met2 trim fingers. Their top plates join Cs1's at the inner switch columns, so one switch pair serves each side's top plate. In the extracted integrator the Ccm group charged to vrefp reads 9.538 fF of wiring against 9.547 fF for the group charged to vrefn, and the paths that carry vrefp and vrefn into the two summing nodes straight and crossed read 9.542 and 9.543 fF (analysis/ccm_groups.py). Every tap strip of both amplifiers is strapped with mcon and met1. In the amplifier the two main inverters are interdigitated A B B A between the biasing inverter's halves and a dummy at each end, one pfet row over one nfet row, with two fingers to each inverter. The phase generator, the comparator, the DACs and the second integrator's capacitors are not drawn yet, so you must treat the core's area as that of the drawn integrator plus an allowance for them.

## Chopped mode

prindel_core has no chopped mode. A chopper that exchanges the first amplifier's main inverters between the sides would move their trip-point mismatch out of the band, but each exchange loses a share of y1 that the loop does not shape, and the model loses 2 dB of SQNR at 0.1 % a transition and 8 dB at 0.3 % (`make chop-sqnr`). The best of three neutralised choppers around the extracted amplifier lost 0.112 % at tt, -0.008 % at ss_cold and 0.171 % at ff_hot (chop_step, `make chop-step`, on the amplifier before its inverters went to L = 1.5), against a budget of 0.1 % at every corner, so the mode is not built and stays on the open list (signoff/pending). doc/chop.md gives the attempts. The offset is to be lowered by a calibration in the controller instead.

## Main curves

![Model spectrum](model_spectrum.png)

![SNDR against input level](model_sndr_level.png)

![Density against DC input](density_dc.png)

![Settling at ss_cold](settle_ss_cold.png)

The curves come from doc/plots.py (`make plots`), which reads the model sweeps of `make sweep` (doc/model-sweep.md) and the run folders of the agree bench at tt and the settle bench at ss_cold.

## Porting from the published 0.5 V design

Prindel starts from "A 0.5-V 17-µW Second-Order Delta-Sigma Modulator Based on a Self-Biased Digital Inverter in 0.13µm CMOS" (Sections 2 and 3), which runs at 0.5 V with standard-threshold devices, NMOS-only switches on a 0.7 V clock, 100 pF sampling capacitors and pseudo-resistors across each inverter. Each change below was forced by an ngspice figure on SKY130 at 1.8 V, except where the table says otherwise. `make porting` reruns the two published choices on a patched copy (porting/) beside the design as it is.

| Change | Published design | Prindel | Figure that forced it |
|---|---|---|---|
| Inverter devices | standard devices at 0.5 V | pfet_01v8 133.33/1.5 and nfet_01v8_lvt 50/1.5 in each inverter | a first sizing of 16/4 and 8/4 drew 0.11 uA an inverter at ss_cold, about 8 uS against the 55 uS that settling needs (a probe of the amplifier alone, schematic); 80/2.5 and 30/2.5 then settled in 284 ns at ss_cold against 290 ns (settle, schematic), and 100/2 and 37.5/2 in 313.5 ns once the bench stepped from the running common mode (settle, extracted) |
| Self-bias pair | sized for 0.5 V | M1 240/0.5, M2 120/0.5 | settle read 477 ns at ss_cold with M1 60/1 and M2 30/1, because the pair limited the current of the step (settle, schematic) |
| Switches | nfet only, on a 0.7 V clock | transmission gates on the 1.8 V phases, four in parallel at each input | one gate a side left 0.64 % of the last reference on Cs1 at ss_cold against 0.1 % (sample, schematic, read as the voltage across Cs1); read as the charge held, two gates left a level part of 0.0275 % and three 0.0058 % at ss_cold against the 0.005 % row, and four leave 0.0029 % (sample, extracted) |
| Integrator gains | Cs 100 pF, Cf1 0.8 pF and Cf2 0.6 pF | a1 = 0.25 (Cs1 0.5 pF, Cf1 2 pF), a2 = 0.5, b2 = 0.5 on its own Cd2 | with a1 = 0.5 the first integrator swings ±0.54 V a side, out of the inverters' high-gain range, and the loop reads 61 to 64 dB (design review R1); Cs1 is sized for kT/C at 125 C, 18.2 uV in band at ff_hot (model) |
| Common mode | pseudo-resistors across each inverter balance the common modes | a common-mode-only switched-capacitor path (Ccm = Cs1/4 in the first integrator) | without the path the integrators' output common mode moves -838 to +455 mV for ±25 mV at the input, against ±100 mV, and -53.9 to +46.5 mV with it (cm at ss_cold and ff_hot, schematic, `make porting`); Cs1/8 moved it 103 mV at ss_cold (cm, schematic) |
| Pseudo-resistors | across each inverter | from each inverter input to VB | no figure forced it. Across the inverter the pairs leak 0.086 nA at ff_hot, and to VB 0.057 nA, both under the 1.1 nA row (leak, schematic, `make porting`). The pairs to VB hold the inputs at the trip point at power-up and never carry the integrator's state |
| Quantizer | a 1-bit quantizer, its circuit not given | StrongARM with 72 fF on each output, SR latch | the first whole-modulator run read 24.2 dB, because the latch regenerated faster than the transient's time step and decided against y2 in about 1 cycle of 8 (mod_sine at tt and comp, schematic) |

The clock (1.6 MHz), the band (8 kHz), the loop (second order, both integrators delaying, 1-bit) and the amplifier's structure (three equal inverters between rails set by the self-bias pair) are the published design's.

## Sign-off

`signoff` is the sign-off tool that this IP needs. `make test` runs the unit tests, draws the layout and runs `signoff run` on signoff/prindel.toml and signoff/int1.toml. Only a run whose last line reads SIGNOFF PASS is signed off.
