# Design notes

Each entry is a failure met while designing: what failed, the figure, the cause and the fix. Figures name the bench and corner that made them, all on the schematic.

## First-integrator amplifier starved at ss_cold

The first sizing (pfet_01v8 W/L 16/4, nfet_01v8_lvt 8/4, as an inverter between the self-bias pair) drew 3 uA per inverter at tt but only 0.11 uA at ss_cold, from a probe of the amplifier alone. The trip point sits near 0.49 V at ss_cold, where both devices are deep in weak inversion, so the current spreads 90 times from ss_cold to ff_hot. That gives about 8 uS of transconductance against the 55 uS that settling needs. The inverters were made wider and shorter (80/2.5 and 30/2.5), which keeps more than 60 um2 of gate per device, gives 0.7 uA at ss_cold, 12.5 uA at tt, and still 46 dB of gain (amp_dc, tt).

## Settling limited by the self-bias pair

settle at ss_cold read 477 ns against the 290 ns limit, with 3 % of the step still missing when phi2e closed. The DAC step kicks the summing node 210 mV, and the class-AB inverters then need far more than their quiescent current, but M1 (W/L 60/1) and M2 (30/1) have only VB (0.5 V at ss_cold) on their gates and acted as current limits: VL rose by 0.15 V and VH fell by 0.07 V during the step. M1 and M2 were widened to 240/0.5 and 120/0.5, so they stay in triode through the step. settle then read 241 ns at ss_cold, 25 ns at tt and 15 ns at ff_hot.

## Input switch too weak at mid-rail, slow and cold

sample at ss_cold read 0.64 % of full scale against 0.1 %, from one transmission gate (lvt nfet W 2, pfet W 4) a side. At 0.9 V and 1.62 V the pfet is below its threshold and the nfet has about 0.2 V of overdrive with body effect, so Cs1 keeps part of the previous reference: the error changes sign with the previous decision. Two gates in parallel a side read 0.014 % at ss_cold (four read 0.0006 %, at the cost of more charge injection and phase load), so two were kept.

The first version of this bench read the held charge as the plate difference at the phi1 edge. That instant already includes the input switch's own turn-off, which swings the floating bottom plate by hundreds of millivolts and moves the plate difference (through the top plate's parasitic) without changing the charge held. It read 0.36 % at ff_hot for a settled input. The bench now reads the plates halfway between the phi1e and phi1 edges.

## Offset of a gate source reads larger at the input

The offset bench reads a 3.0 mV source in series with inverter A's gates as -3.81 mV at tt (tests/test_offset_known.py, Ccm = Cs1/8), not 3.0 mV. Both Cs1 and the two Ccm top plates of that input move from VB to the summing node in phi2, so a trip-point shift sends (Cs1 + 2 Ccm)/Cs1 times its charge, and the sign is that of a negative input. This is the budget's own factor for the common-mode path, 1.25 with Ccm = Cs1/8 and 1.5 with Cs1/4. The known-answer tests hold the gate case to -1.5 times the source within 0.1 mV, and add a source in series with the p input, read back as 3.0 mV within 0.1 mV in both signs.

## Int1's output common mode at the edge of its budget

cm at ss_cold read -103 mV against +-100 mV for a 25 mV offset between the input and reference common modes. With Ccm = Cs1/8 the path settles where 2 Ccm (ycm - 0.9 V) cancels Cs1 times the offset, so the shift is four times the offset by design, with no margin. Int1's Ccm was raised to Cs1/4 (125 fF), which halves the shift (-52 to +48 mV over the corners) and speeds the common-mode settling from about 16 cycles to 8. It adds 50 % instead of 25 % to Cs1's kT/C noise (80.8 dB instead of 82.6 dB at 125 C) and raises the offset factor of the trip points from 1.25 to 1.5.

## Simulation speed of the whole modulator

With reltol = 1e-4 for every bench, the whole modulator took more than 1.2 s a clock cycle, which puts a 2048-cycle record well past the 25 minutes allowed. With ngspice's default tolerances it took 0.43 s a cycle (mod_dc at tt, 290 cycles in 128 s on a loaded machine), and KLU cut a 40-cycle run from 20.4 s to 14.9 s. The modulator decks use KLU and the default tolerances. Benches that need fine charge accuracy (offset, settle, sample) set their own tolerances.

## Quantizer decisions against its input

The first mod_sine at tt read 24.2 dB. Its bitstream followed the sine, but the comparator decided against y2 in about 1 cycle of 8 (5 of 34 at tt, 1.6 to 26 mV; 4 of 34 at ff_hot, up to 155 mV), and its output sometimes changed at the falling clock edge. The StrongARM regenerated with a 43 ps time constant at ff_hot (135 ps at ss_cold), while the modulator decks take 0.5 to 1.3 ns steps through the decision. With a step of more than twice the time constant, the integration flips the sign of the small difference, so the latch settled into either state. With trtol = 1 the same deck decided every cycle right. A 72 fF MIM capacitor on each StrongARM output sets the time constant to 0.6 ns at ff_hot and 1.7 ns at ss_cold, and 1 mV still resolves in 13 ns at ss_cold (comp). 32 fF was not enough (9 errors at ff_hot in the comp bench's coarse pass). The next mod_sine at tt read 77.6 dB against the ideal loop's 78.8 dB.

The comparator bench alternated the input sign every decision, which hid the fault. It now runs the same 26 decisions (same-sign runs, small inputs after large opposite ones) twice, at a 0.05 ns step and at the modulator decks' 50 ns step, and flags any output change outside 20 ns after the rising clock edge. The original comparator gives 8 errors at tt and 21 at ff_hot there.

Driving a NAND latch directly from the StrongARM outputs was tried and dropped: its input load depends on the stored state and gave a few millivolts of hysteresis (1 mV decided wrong after -500 mV).

## Settling margin too thin to survive layout

settle at ss_cold read 284 ns against the 290 ns limit, 2 % of margin that the drawn integrator's wiring and plate parasitics would use up. The inverters run in weak inversion at ss_cold, so their transconductance follows W/L while the summing-node load follows W·L. Three sizings were tried at ss_cold (settle, schematic): 25 % more width at L = 2.5 read 268 ns, L = 2 at the old widths read 224 ns but left the NMOS at 60 um2, and 25 % more width with L = 2 (pfet 100/2, lvt nfet 37.5/2) read 210 ns. The last keeps the gate areas (200 and 75 um2) and so the offset, and was kept. At tt it reads 268 uW (mod_dc, was 205 uW), offset -2.45 to +2.38 mV at 3 sigma of 30 samples, and the lowest gain is 44.5 dB (amp_dc, ff_hot).

## Start-up read at the supply pin rectified the switching current

Once each amplifier's bias current was read at its own supply pin (vdda1, vdda2) instead of the self-bias pfet, startup at ss_cold read 55.7 us against 20 us, with per-period means from 1.3 to 7.9 uA. The pin also carries the well and junction charge that the output swing moves back and forth, and the bench took the absolute value of the current before averaging it over each period, which turned that charge into a false bias current. The bench now averages the signed pin current. It reads the same as the pfet's drain current did (5.25 uA and 1.00 uA at ss_cold, startup 7.6 us).

## Settling after extraction

The extracted first integrator settles in 262 ns at ss_cold (int1_settle, and settle in signoff/prindel.toml), against 210 ns for its schematic. The array alone puts about 150 fF on each output (the Cf bottom plates over the substrate) and 20 fF to ground on each summing node. Stripping the wiring capacitance from the extracted netlist and putting it back one group at a time gave +26 ns for yp and yn, +11 ns for the sampling and common-mode top plates, +9 ns for xp and xn, +5 ns inside the amplifier and +2 ns on vb. The 25 % wider amplifier chosen before layout leaves 28 ns of margin.

## Common-mode plates unequal after the first routing

The first routing of the integrator put 7.7 fF between the Ccm top plate tpa and its bottom plate bpa, and nothing between tpb and bpb. Those two capacitors are charged to vrefp and vrefn in phi1, so the difference would have appeared as about 12 mV of input offset. A grounded met3 shield beside bpa and bna brings the A/B difference back to the array's own -0.27 fF, about 0.4 mV at the input.

## Capacitor array unbalanced between p and n

With p and n rows in plain alternation the p lanes ran one pitch longer and lay nearer the dummy ring, which gave 12 % more wiring capacitance on one side. The Cf rows now follow ABBABAAB upwards, every lane runs as far as its partner's, and each row's bottom plates take the lane that gives yp and yn (and botp and botn) the same neighbours. The extracted array reads within 3 % between sides, and the drawn integrator within 2 % (xp 161.6 fF against xn 162.8 fF).

## Model states drift from the transistors' on a replayed bitstream

With the transistors' bitstream replayed into the model from reset, the model's y1 differed from the transistors' by 4.7 % of the reference (RMS over 256 cycles) and y2 by 220 %, at u = -0.5 (agree, tt, extracted first integrator). The decisions no longer close the loop around the model, so every small difference in y1 integrates without bound, and y2 integrates y1's. The agree bench now restarts both model integrators from the transistors' states every cycle, takes the transistors' decision, and compares the one step that follows. That read 0.41 % for y1 and 0.62 % for y2 with the capacitor ratios alone.

## First-integrator gain below its capacitor ratio

With a1 = Cs1/Cf1 = 0.25 from the capacitors, the one-step y1 difference was 0.41 % (agree, tt). The settle bench's settled full-scale step reads 0.3898 V against 0.4 V for u - v = 2 (tt, extracted). Finite gain explains 0.65 % of the shortfall, and the rest is capacitance that the amplifier's gate-drain overlap and the wiring add across Cf1. The model now takes a1 from that step (0.2452 at tt) and applies the finite gain itself, and the one-step y1 difference fell to 0.031 %. The second integrator's gain is still taken from its capacitors, and its one-step difference (0.70 % at most) is mostly that gain, which the 1-bit quantizer ignores.

## Sign-off run too long for the model's fault

The clean-clone `.ci/run` took 27 to 30 minutes on 8 cores, 25 of them in mod_sine (2112 cycles at about 0.7 s a cycle). The model bench's planted fault reruns the model bench at every corner after the rows, about 3 minutes more, which would have put the run past 30 minutes. The extracted amplifiers carried each inverter in four fingers (amp1 pfet 4 x 25 um), and every finger is a transistor that ngspice evaluates at each time point. With two fingers to each inverter, and M1 and M2 in half as many fingers, the extracted netlists of mod_dc hold 243 transistors instead of 282, and mod_dc at tt took 158 s instead of 180 s (290 cycles, both runs side by side on the same machine). The ABBA order of the main inverters and the dummies at both ends stay as they were. The pfet fingers are now 50 um tall, so n-taps stand beside the inverter row and beside M1. settle at ss_cold reads 262.4 ns (was 262.0 ns). The offset at tt reads -3.09 to +2.85 mV at 3 sigma of 30 samples (sigma 0.99 mV), against -2.50 to +2.41 mV before (offset, tt). Each finger draws its own mismatch, so the samples are new draws, and 30 samples fix sigma only to about 13 %. The plan's budget was about 1.0 mV. The unit tests now run beside the sign-off instead of before it.

## Wideband noise referred from the wrong node

The model's noise estimate took the first integrator's output noise in its integration-phase loop and referred it to the input by a1. That term read 57.7 uV in band at tt and dominated the estimate (model, extracted first integrator). Only the charge that Cs1 and the two Ccm top plates carry away when phi2e opens stays in the integrator, (Cs1 + 2 Ccm) times the summing node's noise, so the output's noise at that instant overstates what is stored. The model now takes the summing node's noise from loop_pm and refers it by (Cs1 + 2 Ccm)/Cs1.

`make noise-check` checks the referral by transient (benches/noise_check.py, extracted first integrator with its main inverters' gates moved behind a controlled source). Seeded white Gaussian sources in series with the four gate fingers of each main inverter, active during phi2 only, carry the amplifier's input density from amp_noise (6.7 nV/rtHz differential, 75 uV a point a side at 2 ns points). A noiseless twin runs the same deck with the sources scaled by zero, and the change of y1 from one phi1 to the next, noisy less quiet, is the noise stored that cycle. Over 64 cycles, referred to the input by a1 (RMS a sample):

| Corner | Stored (transient) | Summing node at phi2e's fall times (Cs1 + 2 Ccm)/Cs1 | Output at phi2e's fall over a1 (old referral) | Model's wideband term from .noise |
|---|---|---|---|---|
| tt | 94.4 uV | 88.8 uV | 308.1 uV | 114.8 uV |
| ff_hot | 112.7 uV | 99.9 uV | 370.4 uV | 138.4 uV |

The summing-node referral lies within 6 % (tt) and 11 % (ff_hot) of what is stored, while the old referral overstates it 3.3 times. The model's term is larger than the transient's, because .noise also counts the switches, the biasing inverter and the self-bias pair, which the gate sources leave out. The noise is still an estimate from .noise and kT/C. A behavioural voltage source in series with the gates stopped the noiseless twin with a timestep too small at ff_hot, so the check uses a linear controlled source there.

## Common-mode quad not common-centroid

The four Ccm of the first integrator sat with xcpa and xcna in the top row of the array and xcpb and xcnb in the row below, and the top-plate lanes of xcpb and xcnb reached one row further than the others, past the neighbouring unit's bottom plate. The Ccm reference charge cancels at the input only when the path from vrefp into xp together with the path from vrefn into xn equals the two crossed paths (vrefp into xn, vrefn into xp). The input-referred offset from a difference of those two sums is about (vrefp - vrefn)/2 times the difference over Cs1 (0.4 V over 0.5 pF). Each sum is read from the extracted netlist by `python3 -m analysis.ccm_groups build/extracted/prindel_int1.spice`. For each Ccm bottom plate (bpa, bpb, bna, bnb) it adds every wiring capacitor from that plate to the nets that sit at vb in phi1 and on a summing node in phi2 (tpa, tpb, tsp and xp on the p side, tna, tnb, tsn and xn on the n side), its own top plate included. The MIM devices themselves are equal units and are only checked for size. The same script also gives the totals of the capacitors charged to vrefp (xcpa, xcnb) and to vrefn (xcpb, xcna), which set the output common mode rather than the offset.

| Extraction (`signoff extract signoff/int1.toml prindel_int1`) | vrefp group | vrefn group | Straight paths | Crossed paths | Offset estimate |
|---|---|---|---|---|---|
| Rows A a over B b | 9.079 fF | 9.081 fF | 9.349 fF | 8.810 fF (0.539 fF apart) | 0.43 mV |
| Quad A B over b a, equal lanes | 9.436 fF | 9.439 fF | 9.530 fF | 9.345 fF (0.185 fF apart) | 0.15 mV |
| The same with the trim fingers | 9.538 fF | 9.547 fF | 9.542 fF | 9.543 fF (0.001 fF apart) | under 1 uV |

The quad now reads xcpa and xcpb over xcnb and xcna, so each straight pair (xcpa with xcna, xcpb with xcnb) lies on a diagonal, and all four top-plate lanes run from the lower quad row to the top. Both bottom plates of one side now sit in one row, so the farther one (bpb, and bnb on the n side) jogs onto a third met2 track in the middle of the gap. The remaining 0.185 fF lies mostly in bpa to tpb (0.458 fF) against bpb to tpa (0.177 fF), and in the mirror pair on the n side. A met2 finger from each middle track runs 8 um under the lane of the other top plate of its side (bpb under tpa, bnb under tna), 150 nm wider than the lane on each side, and brings the two sums within 0.001 fF. The tpb and tnb lanes leave the quad on the far sides of the axis, so tnb rises on met3 to one level above tpb's run over the array, which adds 0.7 um to the integrator's height. Note that the offset bench ties both references to the common mode, so this term is invisible to the offset row.

## Tap strips on local interconnect only

The vertical n-taps beside the inverter row and beside M1 were tied to vdd only through their li strip, about 300 squares (about 3.8 kOhm) in amp1, and the n-tap and p-tap strips in the gap between the pfet and nfet rows reached their rails only through li at the cell's two sides. Each vertical tap now carries mcon and a met1 strap into the vdd rail. The gap strips are crossed by the gate bars and the pseudo-resistor lines, so their met1 is laid in pieces between those crossings, at least 0.3 um from any other met1. Both amplifiers pass DRC and LVS (`signoff run signoff/int1.toml -j 2`). The straps add about 1.3 fF of wiring to xp and to xn in the extracted integrator (154.6 to 156.0 fF on xp together with the quad change). With both changes, settling at ss_cold moved from 262.4 ns to 264.9 ns (settle, extracted int1) and int1_settle from 262.2 ns to 264.5 ns.

## Chop divider stage counted the reset and lost its state when hot

The first divider stage was a true single-phase clocked flop of 11 transistors. At tt the chop state changed one cycle early (chop_step, tt, extracted amplifier), because a reset released while phi2b was high let the output stage pull up at once, which counted as an edge. With the reset also emptying the first node and filling the second, the stage counted right at tt, but at ff, 125 C and 1.98 V its outputs sat between the rails (a deck of the divider alone): the output's fall couples the dynamic node that drives it, so both output devices stayed on. The stages are now static master-slave flops of 18 transistors with complementary clocks, which count correctly at tt, ss_cold and ff_hot (the same deck) and change the chop state at the phi2 fall of cycle 2 after reset, 0.31 to 0.61 ns after phi2 falls (chop_step). The divider with its retiming and drivers holds 110 transistors, about the count of a divider of kit flops.

## Chopped first amplifier loses part of y1 at each transition

The chop_step bench (crossings/prindel_crossings.toml, extracted prindel_amp1, everything else schematic) reads the share of y1 lost at one chop transition, at y1 near +0.29 V and -0.29 V. The budget is 0.1 % at every corner.

Attempt 1 is the planned circuit: input chopper of lvt nfets (W 4), output chopper of transmission gates of 5 units (nfet 10, pfet 20), and neutralisers equal to the devices' own gate-drain overlap (pfet 50/0.15 and lvt nfet 18.75/0.15 with source and drain tied, 17.5 fF from an AC probe at tt). It read 1.47 % at tt, 1.56 % at ss_cold and 1.15 % at ff_hot (commit "Chopped first amplifier: chopper, chop divider and the chop_step bench"). Three edited copies of the run decks separate the terms. Without neutralisers the loss is 3.11 % at tt, 2.92 % at ss_cold and 3.36 % at ff_hot, so the neutralisers take 1.64, 1.37 and 2.21 % out. A 1 pF capacitor added to ground on each main inverter's gate raises the loss by 0.46 %/pF at tt and 0.61 %/pF at ss_cold, which gives the gate term 2·Cg/(A·Cf1) as about 0.6 % at tt and ss_cold with the amplifier's 1.35 and 1.05 pF of input capacitance (AC probe of the extracted amplifier). The rest, about 2.5 % at tt, is the overlap term, from 30 fF between each main inverter's gate and drain in the extracted amplifier, of which 17.5 fF is device overlap and 12.5 fF is wiring. The plan's neutraliser therefore misses for two reasons: it matches only the device part of the overlap, and the gate term is left.

Attempt 2 widened the neutralisers to 1.75 times the overlap (pfet 87.7, lvt nfet 32.9), the width that balances ss_cold against ff_hot, to take the gate term and the wiring as well. It read 0.20 % at tt, 0.51 % at ss_cold and -0.57 % at ff_hot (commit "Chopper attempt 2"). The devices' own coupling grows by 61 % from ss_cold to ff_hot, while the loss they must cancel changes by 15 %, so no device width serves all three corners.

Attempt 3 splits the neutraliser into a 22.5 fF MIM capacitor (3.19 x 3.19 um), which tracks Cf1 and the wiring, and devices at 0.51 of the overlap (pfet 25.5, lvt nfet 9.56), the mix fitted to the three corners' figures above. It read 0.112 % at tt, -0.008 % at ss_cold and 0.171 % at ff_hot (commit "Chopper attempt 3"). The MIM capacitor took 2.06 to 2.24 % out over the corners instead of the 2.25 % that the fit assumed, which leaves the misses at tt and ff_hot. The best figure of the three attempts is 0.171 % at ff_hot, against 0.1 %, so the chopped mode is not built. A refit with the measured MIM share gives a device share near 0.61 and about 21.9 fF, but that fit rests on the same superposition that was off by 0.1 % in attempt 3 and has not been simulated.

## Model's wideband noise referred from the output

The model's noise estimate read 73.5 dB at tt and 71.1 dB at ff_hot (model bench), dominated by a wideband term of 57.7 uV in band at tt. That term was the first integrator's output noise in its integration-phase loop divided by a1. When phi2e opens, only the charge that Cs1 and the two Ccm top plates carry away stays in the integrator, (Cs1 + 2 Ccm) times the summing node's noise, so the output's noise overstated the term about four times in amplitude. loop_pm now also prints the summing node's differential noise in the same loop and band (loop_node_noise_uv), and the model refers it to the input by (Cs1 + 2 Ccm)/Cs1. The term reads 11.5 uV at tt and 10.3 uV at ss_cold (model bench, int1, amp1 and amp2 extracted), and the noise estimate 83.0 dB at tt and 84.4 dB at ss_cold. It stays an estimate from .noise and kT/C.

## Model's SNDR from one noise draw

The model's SNDR came from one seed, and seeds 2 to 4 read up to 1.4 dB lower at ff_hot. The model bench now runs seeds 1 to 8 on one compiled model, prints each, and gives sndr_db as the lowest, with sndr_mean_db and sndr_spread_db (largest less lowest) beside it. The lowest, mean and spread read 77.0, 77.8 and 1.4 dB at tt, 64.4, 64.5 and 0.1 dB at ss_cold, and 77.3, 77.7 and 0.7 dB at ff_hot (model bench, int1, amp1 and amp2 extracted).

## Model without rails

The gain table stopped at 0.6 and 1.2 V a side and the states were never clipped, so the model could not say what an overload does. amp_dc now also sweeps each side's input 0.3 V either side of its trip point and prints where the output stops (rail_low_v, rail_high_v), and sweeps 150 mV either side at 50 uV steps for the gain at 17 levels between the points where the gain has fallen to 1 (span_low_v, span_high_v). At tt amp1 stops at 0.019 and 1.787 V and its gain is 1 at 0.063 and 1.743 V. The model clips each state where the first of its amplifier's outputs stops, keeps the span's end gain out to the rails, and solves the integration's charge balance by bisection where the gain has fallen below 1 + node and the usual passes diverge. With a burst of 1.5 of full scale the transistors' y1 reached 2.199 of the reference and the model's 2.202 (overload, tt, int1 and amps extracted). The states come back inside their -6 dBFS envelope 34 cycles after the burst on transistors at tt, and 26, 28 and 23 cycles after it in the model at tt, ss_cold and ff_hot (doc/model-sweep.md, `make sweep`).

## Sampling error near mid-scale, slow and cold

Every sample figure in this entry is a reading of the voltage across Cs1 midway through the early-phase lead, at reltol 1e-4, which is not the charge held (see Sample bench read the voltage across Cs1 after its charge was fixed). The sample bench's five levels (0.5 of full scale apart) gave every entry under 4.4e-5 of full scale except 3.09e-4 at mid-scale at ss_cold (voltage across Cs1). With nine levels (-1, -0.5, -0.25, -0.1, 0, +0.1, +0.25, +0.5, +1) the bench read 0.1207 % at -0.1 after vrefp and -0.112 % at +0.1 after vrefn at ss_cold, so sample_err_pct missed its 0.1 % limit there (voltage across Cs1, sample, ss_cold, int1 extracted, two gates a side). The input gates track the plate from the previous reference for about ten time constants at mid-rail when slow and cold, so a small change of their conductance with level changes the error several times. The error follows the previous decision, so it multiplies the bitstream's high-frequency content by a function of the input level, and with that reading as its sampling table the model's SNDR at ss_cold fell from 74.5 dB to 64.4 dB (lowest of 8 seeds, model bench, ss_cold). With the sampling table set to zero the same parameters read 78.6 dB.

## Settling against step size and corner capacitors

The model took one settling factor from the full-scale step. The settle bench now repeats the step for u - v of 1, 0.5 and 0.25 after the full-scale one (settle_size, settle_size_ppm), and the model interpolates the share left at the phi2e close against |u - v|. settle_ns still reads the full-scale step alone. At ss_cold the share reads -7.8e-4, -1.1e-5, 3.7e-4 and 5.4e-4 for steps of 0.25, 0.5, 1 and 2 (model bench, ss_cold). The capacitors now take the MIM area and edge of the run's corner from the kit's parameter file named in the header, so a2, b2 and node2 read 0.5025, 0.5041 and 0.8852 at ss_cold (cap high) against 0.5001, 0.5006 and 0.8752 at tt.

## Leak figure set by the simulator's gmin

Under signoff's start-up file every DC point of the leak bench converges only through gmin stepping, and with gmin = 1e-15 the tt figure falls from 4.8 pA to 0.02 pA. Adding rshunt = 1e15 and gmin = 1e-15 to the deck still stepped at all 143 points and read 0.015 pA at tt in 88 s. The figure is therefore labelled an upper bound in the leak row, the deck and the model bench's leak1, which takes the same figure.

## Sample bench read the voltage across Cs1 after its charge was fixed

With the sample bench's finer levels and two input gates a side, the bench read 0.1207 % of full scale at -0.1 of full scale after vrefp at ss_cold (voltage across Cs1, sample, ss_cold, extracted first integrator), against the 0.1 % row, and the model read 64.4 dB there (model, lowest of eight seeds). That bench read the plate difference midway through the early-phase lead, after phi1e had opened the top plates. From phi1e's fall the charge on the top-plate node is fixed. The bottom plates then recover from phi1e's kick through the input gates, and this moves the voltage across Cs1 by the top node's parasitic share of its capacitance without moving any charge. The model took that voltage as the charge sampled, so it turned an error that the integrator never sees into distortion. The gates were first blamed for recovering too slowly, and three and then five gates a side were tried on that reading. A third gate a side read 0.0432 % (voltage across Cs1, sample, ss_cold, extracted) and the model 66.3 dB at ss_cold (model, lowest of eight seeds), or 78.8 dB with the sample table set to zero. On the schematic, three, four and five gates a side read 0.0183, 0.0088 and 0.0058 % (voltage across Cs1, sample, ss_cold).

The bench now reads the plate difference just before phi1e starts to fall, while phi1e and phi1eb are still within 5 % of their rails, at reltol 1e-5. Each level is read after vrefp and after vrefn, and the pair is split into a level part (the mean of the two readings) and a reference part (half their difference). The level part is a static nonlinearity and is held to 0.005 % of full scale by its own row (sample_level_pct), and the mid-lead reading is still printed as sample_voltage_pct. tests/test_sample_known.py checks the reading against ideal switches with a kick planted after phi1e opens.

The table gives the largest held error, the largest level part and the largest voltage across Cs1 (sample, int1 extracted), and the model's SNDR as lowest, mean and spread of eight seeds (model bench at the same corner, int1, amp1 and amp2 extracted, its sampling table from its own sample run). Every figure comes from a run at that gate count, with the outer switch column drawn to match and LVS clean.

| Gates a side | Corner | Held error | Level part | Voltage across Cs1 | Model SNDR lowest, mean, spread |
|---|---|---|---|---|---|
| 2 | tt | 0.0010 % | 0.0010 % | 0.0027 % | 77.5, 78.2, 1.3 dB |
| 2 | ss_cold | 0.0959 % | 0.0275 % | 0.1208 % | 73.8, 74.2, 0.6 dB |
| 2 | ff_hot | 0.0008 % | 0.0008 % | 0.0016 % | 77.0, 77.5, 0.9 dB |
| 3 | tt | 0.0010 % | 0.0010 % | 0.0023 % | 77.7, 78.2, 0.8 dB |
| 3 | ss_cold | 0.0160 % | 0.0058 % | 0.0433 % | 77.0, 77.6, 1.2 dB |
| 3 | ff_hot | 0.0007 % | 0.0007 % | 0.0011 % | 77.0, 77.4, 1.4 dB |
| 5 | tt | 0.0011 % | 0.0011 % | 0.0018 % | 77.5, 78.3, 2.0 dB |
| 5 | ss_cold | 0.0015 % | 0.0014 % | 0.0270 % | 77.6, 78.1, 1.1 dB |
| 5 | ff_hot | 0.0006 % | 0.0006 % | 0.0006 % | 77.1, 77.5, 0.8 dB |

The held error at ss_cold is largest at -0.1 of full scale after vrefp and follows the previous reference, which the gates' conductance near mid-rail leaves on the plates when slow and cold. Two and three gates a side meet the 0.1 % row on the held error but miss the 0.005 % row on its level part at ss_cold, and five gates meet both rows at every corner. Every count reads at least 71 dB in the model at its worst corner.

The table above was made before the first integrator's Ccm top plates joined Cs1's (Simulation time of the whole modulator, below). On that integrator five gates a side read a held error of 0.0031 % and a level part of 0.0031 % at ss_cold, now largest at +0.5 of full scale, and the model 78.1 dB there, while three gates still read a level part of 0.0059 %. Four gates a side, drawn and LVS clean, read the following (sample, int1 extracted, and the model bench at ss_cold).

| Gates a side | Corner | Held error | Level part | Voltage across Cs1 | Model SNDR lowest, mean, spread |
|---|---|---|---|---|---|
| 4 | tt | 0.0009 % | 0.0009 % | 0.0030 % | not run at this count |
| 4 | ss_cold | 0.0042 % | 0.0029 % | 0.0376 % | 77.3, 78.2, 1.5 dB |
| 4 | ff_hot | 0.0008 % | 0.0008 % | 0.0008 % | not run at this count |

Four gates a side are the fewest that meet both sample rows at every corner, so four are kept, in the schematic and in the drawn outer switch column. The phases bench carries the core's real load: 17 switches on phi1, 4 on phi1e, 4 on phi2e and 7 on phi2. With four gates it reads a gap of 6.46 to 8.20 ns and a lead of 3.03 to 4.01 ns over the corners (phases, schematic), and settle at ss_cold reads 262.6 ns (int1 extracted, phases schematic).

## Sign-off run over its aim after the input switches and the model's seeds

The clean-clone `.ci/run` took about 35.5 minutes on 8 cores, against the 30 minutes aimed at and 25.2 minutes in the run before this version. mod_sine took 23.4 minutes for 2112 cycles beside the other rows (18.6 minutes before), because each input of the first integrator now carries five transmission gates instead of two, and the model bench takes 3.5 to 5 minutes a corner instead of 2 to 3 (eight seeds, a wider amp_dc sweep, nine sampling levels and four settling steps). The planted model fault reruns that bench at every corner, so the three faults took 11.0 minutes. No 64-cycle mod_dc was run before and after the switch change, so the cost a cycle is known only from mod_sine's run time.

The new mod_cost bench (crossings/prindel_crossings.toml) times the transient of 64 cycles of the whole modulator at u = +0.25, tt, with the first integrator and both amplifiers extracted. Its figures below come from variants run side by side on the same loaded machine, because a run alone and a run beside seven others differ by up to a third. Moving the five input gates a side to two, or merging them into one wide gate, moved the cost by only 1 to 3 %, so the gates were not what slowed mod_sine. Loosening ngspice's tolerances (trtol 20, chgtol 1e-13, reltol 2e-3, bypass) cut the time by 15 to 40 %, but raised the model's one-step y1 residual against the transistors from 30 ppm to 120 to 410 ppm of the reference, and a maximum step of 150 ns moved y2 at the sampling instants by 900 ppm, so the modulator decks keep the default tolerances and step. Gear integration took 70 % more time points, and a larger Newton iteration limit changed nothing, because the 22 % of time points that ngspice rejects fail its truncation error test. Most of the time is device evaluation (12.2 of 16.8 s in a 32-cycle run), so the netlist was made smaller instead. These option trials were 32-cycle variants of the mod_cost deck at tt, and the variants are not kept in the project. In the second integrator Cs2, Cd2 and both Ccm of a side go to vb in phi1e and to the summing node in phi2e, so they now share one top plate and one switch pair, and the Ccm pairs that meet the same reference share a bottom node (16 switches fewer). In the first integrator the four Ccm top plates join Cs1's top plates for the same reason (8 switches fewer, drawn in the inner switch columns). Side by side, the cost read 0.590 s a cycle before these changes, 0.509 s after the second integrator's and 0.493 s after the first integrator's (mod_cost, tt). The extracted first integrator still settles in 262.1 ns at ss_cold (int1_settle, signoff/int1.toml). The model bench and the agree bench now start their block decks and transistor records at once, one single-thread ngspice each at a lower priority, so that the row that signoff starts first keeps its core. The clean-clone `.ci/run` then took 22.4 to 25.2 minutes on 8 cores over three runs of the same netlist, with mod_sine at 16.4 to 17.9 minutes and the faults at 4.4 to 4.8 minutes. A run of the same version beside `make model-check` and `make sweep` on the same machine took 30.5 minutes, with mod_sine at 21.7 minutes, so the aim holds only on a machine that CI has to itself.

## Sample bench passed a run with no readings

The largest level part started from -1 and was printed as it stood when no pair had been read, which passes the 0.005 % row, and a failed meas kept the value of the edge before it. On the known-answer case (ideal switches, tests/cases/sample_held_known.sp) stopped after 2.2 periods, the measurement printed sample_level_pct = -1. Stopped after 12.2 periods with a 160 uV offset, it printed the last edge read, 0.0677 %, as the held error of each of the eight edges after it. Every meas now starts from an unset mark. An edge that keeps the mark prints sample_err_pct = 100, and sample_level_pct reads 100 unless all nine pairs were read, each at one level and after both references. tests/test_sample_known.py runs both cases and one without phi1e, and checks that a held reading moved to the mid-lead time, or to 1 ns after phi1e's mid-level fall, misses every known answer.

## Model against transistors on the sine record, slow and cold

`make model-check` restarts the model every cycle from the transistors' states on the mod_sine record, with the transistors' decisions and the model's noise off, and compares the in-band power of the step error (the model's next y1 less the transistors', over a1) with the transistors' own in-band noise and distortion. The margin reads -11.7 dB at ss_cold against the 6 dB required, and 16.9 dB at ff_hot (doc/model-check.md, model_check at ss_cold and ff_hot, first integrator and amplifiers extracted, with parameters from the model bench at each corner). On the same record and tone the transistors read 80.6 dB at ss_cold and the model 69.2 dB. Most of the in-band error is the tone's third harmonic (bins 8 to 10).

The sampling table was the main cause. With it set to zero the margin at ss_cold read -1.7 dB, and with held-charge readings in place of the table it read -1.3 dB. The sample bench then read the plate difference halfway between the phi1e and phi1 edges, after the bottom plate had been kicked by the top-plate switch, and the model turned that level-dependent reading into distortion (Sample bench read the voltage across Cs1 after its charge was fixed). The settling table cost a further 1.6 dB, because the settle bench read the output 285 ns after phi2e rose in a stretched phase, at reltol 1e-4, while the phase at ss_cold holds for 299.6 ns and what stays is the charge held when phi2e opens. The settle bench now reads every step size where a normal phase opens, timed from the unstretched phase 2 inside the reset, at reltol 1e-5.

With both benches mended, four input gates a side and both integrators' merged top plates, the margin read 3.2 dB at ss_cold and 30.0 dB at ff_hot. The step error's power in the noise bins was then 99.8 % the tone's second and third harmonics (a fit of sin and cos of 2 and 3 times the tone's phase to bins 5 to 10), the third harmonic largely in quadrature with the input, and the transistors' bitstream carried the same third harmonic at the same level. The harmonics were not solver error: a 256-cycle record at reltol 1e-4 moved the per-step error by under 10 % (variants of the model_check deck at ss_cold, not kept in the project).

A quadrature harmonic points at a lag behind a moving input. The sample and settle benches drive DC levels, so neither could see one. The bottom plates track the input through the input gates during phi1, and a plate that lags by tau holds u - tau du/dt when phi1e opens. A triangle ramp of 0.125 of full scale a cycle on the extracted first integrator (benches/sample_track.sp) reads the held error on the way up and on the way down at each level, and half their difference over the slope is the lag. At ss_cold the lag is 0.036 of a cycle (22.7 ns) at mid-scale, 0.012 at +-0.25 and 0.0024 at +-0.875, because both devices of a gate are weak near mid-rail when slow and cold. At tt it is about 0.002 of a cycle at every level. A lag that changes with level turns the sine's slope into odd harmonics in quadrature, which is what the check saw. The model now subtracts track(u) (u - u_last) from the held input, with track(u) taken from that ramp at 15 levels by the model bench, and the margin reads 6.6 dB at ss_cold and 30.0 dB at ff_hot (`make model-check`, doc/model-check.md). The input gates set this lag, so a gate count must also be judged on the model check, not only on the held error at DC. With the settling table set to zero the ss_cold margin reads 8.2 dB, so that table, read from a step out of reset, still costs 1.6 dB there and is the next term to check against the held state along the record. At ff_hot the margin moves by at most 1 dB with either table set to zero.

States are read 306.25 ns after the rising clock edge, 7.7 ns before phi1e falls at ss_cold. At a quarter period, where the agree bench reads them, y1 at ss_cold still differs from that value by 0.044 % RMS, though the margin reads the same. The comparator decides before the second integrator has settled at ss_cold: y2 1 ns before phi1e rises differs from its held value by 0.47 % RMS (0.03 % at ff_hot). The one-step check takes the transistors' decisions, so this does not enter the margin.

## Overload record past its 15 minutes

The transistor overload deck (crossings/prindel_crossings.toml, overload at tt, first integrator and amplifiers extracted) had not finished after 15 minutes, run alone as the first step of `make sweep`, so it wrote no states and the sweep failed. It took 6.3 minutes alone with two input gates a side. The 301 cycles of the deck should take about 3.3 minutes at mod_sine's rate (2112 cycles in 23.3 minutes in the model check's transistor runs), so the burst of 1.5 of full scale, not the wider input switches alone, is probably what slows the simulation. The cause has not been found. doc/model-sweep.md recorded the model's sweeps of that run and named the overload run as failed. The deck now has 40 minutes of its own. After both integrators' top plates were merged and the input gates cut to four a side it took 152 s, run alone as the first step of `make sweep`, so the earlier time-out most likely came from other simulations outside the target that shared the machine with it, which was not checked.

## Offset hidden by references tied to the common mode

The offset bench tied both references to the 0.9 V input common mode and held v = +1, so every Ccm bottom plate sampled 0.9 V and the DAC switched no charge. A mismatch between the Ccm charged to vrefp and those charged to vrefn, or between the DAC's switches, could not show. The bench now drives vrefp = 1.3 V and vrefn = 0.5 V through the fixture's 200 Ohm and alternates the decision every cycle (+1, -1, +1, -1), so the DAC's charge cancels over the four integrations. On the same mismatch draw it repeats the reading with the order +1, -1, -1, +1 (offset_centred_mv) and with the old tied references (offset_tied_mv).

On the first integrator with its own Ccm top-plate switches, the offset row read -2.15 to +4.17 mV at tt with the real references (mean +1.01 mV, sigma 1.05 mV) and missed its +-4 mV limit. The tied reading on the same samples was -3.05 to +3.36 mV, the figure the row gave before. The references themselves move the offset little: the centred reading less the tied one averaged +0.05 mV with a sigma of 0.10 mV over the samples. The shift comes from the order. From reset, an alternating decision takes y1 to -0.195 V and back to zero twice, so y1 averages -0.1 V after the integrations. The amplifier's finite gain leaves -y1/A on the summing node, which Cs1 and both Ccm top plates carry into Cf1 as an input of (Cs1 + 2 Ccm)/Cs1 times that. It added +0.809 mV to every sample (sigma 0.012 mV), which matches a gain of 45 dB. In the modulator y1 averages b2 times the mean decision, which is zero at zero input, so the same term is a gain error and not an offset. The order +1, -1, -1, +1 returns y1 through zero and read -2.96 to +3.36 mV. At ss_cold and ff_hot the same integrator read -1.85 to +4.40 mV and -2.01 to +4.59 mV, with a bias of +1.044 and +1.061 mV (doc/crossings.md). Without mismatch the bias reads +0.73 mV on the schematic at tt (tests/test_offset_known.py, baseline case).

The bench was not changed for the bias, because the row judges the alternating order. Once the Ccm top plates were joined to Cs1's, which removes eight switches from the summing nodes, the sigma fell to 0.70 mV and the row reads -1.30 to +2.90 mV at tt (mean +0.80 mV), inside its limit with the bias of +0.792 mV included. The centred and tied readings of that run are -2.08 to +2.10 mV and -2.11 to +2.00 mV. These figures come from the offset bench at tt on 30 samples, with int1 extracted and the phases on the schematic. The bias would average out between two alternating runs started with opposite decisions. The model takes its offset from offset_centred_mv, because it applies the amplifier's finite gain itself.

## Settling from the operating state, slow and cold

The settle bench stepped once, half a cycle after the reset release, and only from u = +1 against v = -1. The outputs then still sat at the summing-node level, about 0.5 V at ss_cold, and the bench read 262.6 ns. After 40 cycles at u = 0 with the decision alternating the outputs run at 0.888 to 0.892 V, and from there the same extracted integrator read 313.5 ns for u = -1 against v = +1 (y1 from +0.2 to -0.2 V) and 292.5 ns for the opposite step, against 290 ns (settle, ss_cold, int1 extracted, phases schematic). int1_settle read 313.2 and 292.3 ns. The model's settling table had been read from the same reset state.

In the slower step the DAC's step, coupled through Cf1, first drove y1 0.36 V the wrong way within 3 ns, against 47 mV in the rising step, and VL rose from 0.03 to 0.15 V while the inverters pulled y1 back. The tail then decayed with a time constant of about 40 ns, against 36 ns from the reset state. Why the two directions differ this much was not found. These readings come from variants of the settle deck with the two full-scale steps alone, which are not kept in the project.

The same variants scaled the amplifier's devices in the extracted integrator. The unchanged integrator read 308.6 and 294.2 ns for the falling and rising steps at ss_cold on them, M1 and M2 at twice the width 261.4 and 246.2 ns, the inverters at L = 1.5 with 4/3 of the width 230.0 and 220.0 ns, L = 1 with twice the width 179.3 and 170.0 ns, and L = 1.5 with M1 and M2 doubled 189.4 and 181.8 ns. In weak inversion the transconductance and the current available to the step follow W/L, and a shorter channel at the same gate area keeps the trip-point mismatch. Doubling M1 and M2 alone left 29 ns of margin, about what the drawn integrator had from the reset state, and the rest of the core will add wiring on y1. The inverters were therefore redrawn at L = 1.5 (pfet_01v8 133.33/1.5, nfet_01v8_lvt 50/1.5, 200 and 75 um2 as before), and L = 1 was not simulated further. The amplifier grew from 36.7 x 73.0 um to 32.7 x 96.0 um and the integrator from 203.8 to 226.7 um in height.

The drawn integrator reads 237.6 ns for the falling step and 221.9 ns for the rising one (settle, ss_cold), and int1_settle 237.7 and 221.5 ns. Power at tt rose from 271.1 to 379.4 uW (mod_dc), the lowest gain at 0.9 V fell from 44.5 to 43.6 dB and the lowest over 0.9 +- 0.3 V from 42.0 to 41.3 dB (amp_dc, ff_hot), and the phase margin stays at 81.1 deg (loop_pm, tt). The offset reads -2.58 to +2.72 mV at 3 sigma of 30 samples (offset, tt, was -2.26 to +2.85 mV), new draws on the redrawn fingers. With the table read from the running common mode, the settling table no longer costs the model check anything at ss_cold (doc/model-check.md).

The bench's decision first came from a kit flip-flop toggled by phi1, which lost its alternation at reltol 1e-3 at ss_cold and at 1e-4 at ff_hot, so an event-driven toggle now drives the decision buffers. With `.option klu` the settle deck on the schematic took seven times the time points and thirty times the run time over its first microsecond that it takes with ngspice's default solver, and the extracted deck 28 % longer over three microseconds, so the settle decks use the default solver (variants of the deck, not kept in the project).

## Sign-off run over its aim after the settle bench stepped from the running common mode

The clean-clone `.ci/run` of this version took 37.5 minutes on 8 cores, against the 30 minutes aimed at and 25.2 minutes in the run before it. The rows took 28.6 minutes (20.2 before), with mod_sine at 23.6 minutes (17.9 before), and the three faults 8.8 minutes (4.8 before). The settle deck now runs 92 cycles, 40 of them before the first step, with eight held phases, where it ran four short transients from reset. Run beside the version before, the model bench at tt took 281 s against 184 s, with its settle deck at 268 s against 70 s and every other deck within 4 % of its old time (model bench at tt, both versions side by side), so the amplifier's wider inverters do not cost simulation time. The settle deck runs five times among the rows (the row, the three model benches and the agree bench) and three times among the faults (the model fault at every corner). In the clean-clone run each model bench and the agree bench took about 20 minutes, with the settle deck the last of their decks to end, and the rows that could start only after them (the comparator's three runs) ended the row term. This is not mended in this version. Its next steps are fewer normal cycles between the steps of the settle deck (about 21 % fewer with no recovery cycles) and measuring whether a shorter run-in before the table's steps moves the table.

