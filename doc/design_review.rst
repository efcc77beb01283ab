Design review
=============

The plan was reviewed against the requirements before design work, and a second set of cases was worked through it later. Each finding below is a failing case worked through the plan, with its severity, the fix, the test or run that covers it and its status in this version. Each figure names its bench and corner and says whether it comes from the schematic or from the extracted layout of the first integrator and the amplifiers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With a1 = 0.5, int1 swings +-0.54 V a side and leaves the inverters' high-gain range; the loop then reads 61 to 64 dB.
     - Serious
     - a1 = 0.25 (Cf1 = 2 pF), int2's DAC on its own Cd2 = Cs2/2, outputs centred at 0.9 V.
     - amp_dc gain_swing_db at every corner (own row amp_gain_swing_db, at least 30 dB); mod_sine at tt.
     - Built. Lowest 42.0 dB (amp_dc, ff_hot, extracted amplifiers).
   * - R2
     - Cs2 samples y1 at VB1's common mode against 0.9 V references; the common-mode path then drives int2 about 1 V off.
     - Serious
     - Ccm output plates reset to vrefp and vrefn, Cs2 plates shorted in phi2, Cd2 plates shorted in phi1. Int1's Ccm raised from Cs/8 to Cs/4, because Cs/8 moved int1's output 103 mV at ss_cold.
     - cm bench, int1 driving int2, +-25 mV input common mode (own row cm_shift_mv, +-100 mV).
     - Built. The two integrators move -54.6 to +47.9 mV over the corners (cm, extracted first integrator and amplifiers).
   * - R3
     - Pseudo-resistors across the inverter see the full swing; their sinh current at ff_hot distorts the integrator.
     - Serious
     - Pairs from each summing node to VB.
     - leak bench (own row leak_na, at most 1.1 nA).
     - Built. 0.057 nA at ff_hot.
   * - R4
     - 30 um2 per device with the kit's A_VT gives 4.1 to 5.7 mV at mean + 3 sigma.
     - Serious
     - amp1 main inverters at 200 um2 (pfet) and 75 um2 (lvt nfet) of gate.
     - offset row, 30 samples at tt.
     - Built. -3.05 to +3.36 mV (offset, 30 samples at tt, extracted first integrator); -2.59 to +2.91 mV over 100 samples (`make offset-mc`, before the input switches were widened); -2.46 to +2.32 mV at ss_cold (schematic, doc/crossings.md).
   * - R5
     - An open integrator with its input shorted clips before it can show 4 mV at ss_cold.
     - Serious
     - Reset for one cycle, then the change of y1 over four integration phases divided by 4 a1.
     - tests/test_offset_known.py: a +-3.0 mV source in series with the p input reads +-3.0 mV within 0.1 mV; in series with inverter A's gates it reads -1.5 times the source, because the two Ccm top plates (Cs1/4 each) carry the trip-point shift too.
     - Built, tt only.
   * - R6
     - The plan's own rates put a 2048-cycle mod_sine at about 29 minutes.
     - Serious
     - Cost per cycle measured first, default tolerances with KLU for the modulator decks, phase delays from a few devices, mod_sine first in the locked rows.
     - The README's run-time record; mod_sine prints its cycles.
     - Built, with the CI over its aim. With five input gates a side mod_sine ran 2112 cycles in 23.4 minutes beside the other rows, and the clean-clone .ci/run took about 35.5 minutes on 8 cores, 11.0 of them in the three planted faults, against the 30 minutes aimed at (README, Simulation cost).
   * - R7
     - Static benches would find the summing node's DC point through gmin, 0.25 V off.
     - Serious
     - amp_dc and loop_pm search the summing-node level that gives 0.9 V out and hold it with a source or a 1 GH inductor.
     - amp_dc prints x_op_mv, loop_pm prints y_op_mv.
     - Built. loop_pm's output lies within 0.11 mV of 0.9 V at every corner (extracted amplifiers).
   * - M1
     - Phase windows narrower than the kit cells' spread over corners.
     - Minor
     - Gap 4 to 15 ns, lead 1.5 to 6 ns; delays from long-channel devices, which spread less than gates.
     - phases bench at every corner, 49 and 51 % duty (own rows phases_gap_ns, phases_lead_ns).
     - Built. Gap 6.5 to 8.3 ns, lead 3.0 to 4.0 ns (phases, schematic, every corner), with the phi1 load of five input gates a side.
   * - M2
     - Noise budget missing the second Ccm and the folded wideband noise.
     - Minor
     - Model noise from Cs and Ccm kT/C and the amplifier's .noise, in-band and folded.
     - model bench at every corner: noise_ktc_uv, noise_amp_inband_uv, noise_amp_wideband_uv and noise_snr_estimate_db, each printed as an estimate from .noise and kT/C.
     - Built. With the wideband term referred from the summing node (E1), the estimate reads 80.9 dB at ff_hot, 83.0 dB at tt and 84.4 dB at ss_cold (model, extracted first integrator and amplifiers), above the plan's 75 dB. kT/C now dominates (19.5 uV in band at ff_hot against 13.8 uV of folded wideband noise).
   * - M3
     - No slewing term in the settling budget.
     - Minor
     - Settle bench uses the largest full-scale step (u = +1 against v = -1).
     - settle row at ss_cold.
     - Built. 265.0 ns at ss_cold (settle, extracted first integrator).
   * - M4
     - A 2048-point record reads the ideal loop anywhere from 72 to 77 dB.
     - Minor
     - mod_sine's post script prints the ideal loop's figure for the same record and tone. With a periodic Hann window the ideal loop reads 74.9 to 89 dB at 2048 points; the tone is bin 3 at 45 degrees, 78.8 dB ideal.
     - mod_sine prints sndr_ideal_db.
     - Built.
   * - M5
     - A 32-bit over-range window flags inside full scale.
     - Minor
     - 128-bit window, flag at 124 or more ones or 4 or fewer.
     - Controller bench.
     - Built. prindel_ctrl uses a 128-bit window and the logic bench's dc_plus_0p9 and dc_minus_0p9 cases (121 to 122 and 6 to 8 ones) never raise over (logic, 0 failures).
   * - M6
     - ready could count from a reset other than the core's.
     - Minor
     - One reset drives both.
     - logic bench: rerun_before_ready, rerun_after_ready and rerun_in_overload reset the core model and the controller together mid-stream.
     - Built. ready rises at cycle 64 after every release (logic, 0 failures).
   * - M7
     - Transmission-gate resistance at ss_cold, 1.62 V not shown.
     - Minor
     - Input switches doubled; Cs1's sampling error held as a row at every corner.
     - sample bench (own row sample_err_pct); the resistance sweep over 0.5 to 1.3 V is part of the crossing runs.
     - Built. One gate's resistance peaks at 158 kOhm near 0.95 V at ss_cold (tg_ron, schematic, doc/crossings.md); Cs1's sampling error is 0.027 % at ss_cold with five input gates a side (sample, extracted first integrator).
   * - S1
     - The settle bench ends the phase at phi2e, so a slow integrator measured against its own end value passes while it misses 0.1 % by 124 ns.
     - Serious
     - The settle bench stretches the measured phi2 to 3 us and takes the output there as the final value; it also prints the error left at the normal phi2e close for the model.
     - settle row at ss_cold; settle prints settle_window_ppm.
     - Built. 265.0 ns at ss_cold (settle, extracted first integrator).
   * - S2
     - No row sees Cs1 keeping part of the previous reference when slow and cold; density still passes.
     - Serious
     - Two input gates a side; Cs1's held charge against the driven input, after either reference, over the input range, at every corner.
     - sample bench (own row sample_err_pct, at most 0.1 %).
     - Built. One gate read 0.64 % at ss_cold on the schematic; two read 0.121 % near -0.1 of full scale at ss_cold once the bench read nine levels, and five read 0.027 % (sample, extracted first integrator).
   * - D1
     - The analog configuration of the drawn first integrator leaves the phase generator, the second integrator's amplifier and the switches unknown to its bench.
     - Serious
     - signoff/int1.toml lists every cell that its settle bench uses, the undrawn phase generator with an empty layout.
     - signoff/int1.toml run in CI (drc, lvs, pex and its row int1_settle_ns).
     - Built. drc, lvs and pex pass for prindel_tg, prindel_amp1, prindel_amp2 and prindel_int1; int1_settle_ns reads 264.5 ns at ss_cold. The bench drives the phases from kit buffers, because the phase generator is not drawn.
   * - D2
     - The start-up bench read the self-bias pfet's current by its device name, which an extracted netlist no longer has.
     - Serious
     - Each integrator's amplifier has its own supply pin (vdda), brought out of the core as vdda1 and vdda2, and the bench reads the current of each pin.
     - startup row at every corner, on the extracted amplifiers.
     - Built. The longest start-up is 9.5 us, at ss_cold (startup, every corner, extracted first integrator and amplifiers).
   * - D3
     - Rows marked extracted would still simulate the schematic, because the decks included the first integrator's schematic and amp2 was not drawn.
     - Serious
     - prindel_int1 is a listed cell with its layout and no deck includes its schematic; amp2 is drawn by the same script.
     - The run folders' cells.spice hold the extracted integrator; amp_dc judges both extracted amplifiers.
     - Built. The settle run folder's cells.spice holds the extracted prindel_int1, flat, with 430 wiring capacitors; amp_dc judges both extracted amplifiers (lowest 44.5 dB).
   * - D4
     - A 256-cycle density cannot tell a model with wrong parameters from a right one.
     - Serious
     - The circuit fault that must move a model figure is aimed at the model's SNDR row, and an own row compares the model's integrator states with the transistors' on the same bitstream.
     - model bench (row sndr_db, every corner); agree bench (own rows agree_state_y1_pct and agree_state_y2_pct, tt); planted fault int2_cd2_ratio aimed at sndr_db.
     - Built. The model reads 76.9 dB at ff_hot, 77.6 dB at tt and 68.4 dB at ss_cold, lowest of eight seeds (model). Started from the transistors' states and decision every cycle, the model's next y1 differs by 0.018 % and y2 by 0.657 % of the reference, RMS over 256 cycles (agree, tt, extracted first integrator and amplifiers). Cd2 at w = l = 5.44 instead of 7.76 (b2 = 0.25) reads 50.8 dB at tt in the model (model, clean-clone fault run), and the fault run fails sndr_db.
   * - D5
     - A window reset to zeros reads as under-range, so the over flag rises at every reset.
     - Serious
     - Reset presets the window to alternating bits, and over stays low until 128 bits have entered after release.
     - logic bench (row logic_failures): dc_zero, dc_plus_0p9 and dc_minus_0p9 through reset and start-up, dc_plus_1p05 and dc_minus_1p05, a -1 dBFS sine; Icarus reset test; planted fault ctrl_leaving_tap.
     - Built. over stays low through reset and start-up at 0 and +-0.9 of full scale and at the -1 dBFS sine, and rises by cycle 130 at +-1.05 of full scale (logic, 0 failures). With the count subtracting the bit one stage before the window's end (planted fault ctrl_leaving_tap), the ramp cases give 485 failures (logic, on a patched copy), and the fault run fails logic_failures.
   * - E1
     - The model referred the integration-phase loop's output noise to the input by a1, which overstates the noise that stays in the integrator about 3.5 times.
     - Serious
     - loop_pm prints the summing node's noise of that loop, and the model refers it by (Cs1 + 2 Ccm)/Cs1. `make noise-check` checks the referral by transient with seeded gate sources active in phi2 against a noiseless twin.
     - model bench at every corner (noise_amp_wideband_uv); `make noise-check` at tt and ff_hot, recorded in doc/design-notes.md.
     - Built. The transient stored 94.4 uV a cycle at the input at tt and 112.7 uV at ff_hot, where the summing-node referral gives 88.8 and 99.9 uV and the old referral 308.1 and 370.4 uV (noise_check, 64 cycles, extracted first integrator). The wideband term now reads 11.5 uV in band at tt, and the noise estimate 80.9 dB at ff_hot, 83.0 dB at tt and 84.4 dB at ss_cold (model).
   * - E2
     - The model's SNDR was one noise draw.
     - Serious
     - Eight fixed seeds a corner; the row takes the lowest and the bench prints the mean and spread.
     - model bench (row sndr_db, every corner).
     - Built. Lowest, mean and spread: 77.6, 78.1 and 0.9 dB at tt, 68.4, 68.6 and 0.4 dB at ss_cold, 76.9, 77.5 and 1.5 dB at ff_hot (model, extracted first integrator and amplifiers).
   * - E3
     - The Ccm quad was drawn A a over B b, so the paths that carry vrefp into one summing node and vrefn into the other were not balanced (the extracted straight and crossed paths 0.539 fF apart, about 0.43 mV at the input).
     - Minor
     - Quad drawn A B over b a with equal lanes, and two met2 trim fingers that cancel the remaining plate-to-lane coupling.
     - analysis/ccm_groups.py on the extracted first integrator (`signoff extract signoff/int1.toml prindel_int1`), tests/test_ccm_groups.py; offset row at tt.
     - Built. The group charged to vrefp reads 9.538 fF and the group charged to vrefn 9.547 fF (0.009 apart); the straight and crossed paths read 9.542 and 9.543 fF. offset reads -3.06 to +2.77 mV (30 samples, tt, extracted). The offset bench ties both references to 0.9 V, so it cannot see this term itself.
   * - E4
     - The vertical n-taps of both amplifiers were tied by local interconnect only, about 3.8 kOhm.
     - Minor
     - mcon and met1 straps along every tap strip of amp1 and amp2, in pieces between the gate bars.
     - drc and lvs of amp1, amp2 and int1 in signoff/int1.toml.
     - Built. DRC and LVS clean; int1_settle reads 264.5 ns at ss_cold (was 262.2 ns).
   * - E5
     - The model had no rails, so its overload and its -1 dBFS point lay outside what it models.
     - Serious
     - amp_dc sweeps each amplifier over its whole output range and prints its rails; the model clips each state there. `make sweep` reaches 0 dBFS and records an overload burst of 1.5 of full scale for 64 cycles.
     - `make sweep` (doc/model-sweep.md), with the overload deck on transistors at tt.
     - Built. After the burst the states return inside their -6 dBFS envelope in 34 cycles on transistors at tt (overload, extracted first integrator) and in 26, 28 and 23 cycles in the model at tt, ss_cold and ff_hot (doc/model-sweep.md, before the input switches were widened).
   * - E6
     - Coarse model tables: five sampling levels, one settling factor, nominal capacitors.
     - Minor
     - Nine sampling levels, finer near mid-scale; the settling error at four step sizes; capacitors at the corner's MIM values.
     - sample row (sample_err_pct) and model bench at every corner.
     - Built. The finer table found 0.121 % at -0.1 of full scale at ss_cold with two input gates, and the model read 64.4 dB there. Five input gates a side read 0.027 % at ss_cold (sample, extracted) and the model 68.4 dB at ss_cold (doc/design-notes.md, Input switches too weak near mid-scale, slow and cold).
   * - E7
     - The leak at tt and ss_cold is mostly the simulator's gmin.
     - Minor
     - The leak figure is labelled an upper bound wherever it appears; no measurement that converges without gmin stepping was found (gmin = 1e-15 with a shunt still stepped at every point).
     - leak row (leak_na, an upper bound).
     - Built as a label. 0.057 nA at ff_hot (leak, extracted first integrator), an upper bound.
   * - E8
     - ready first rises on the 65th rising edge after release, and the bench counts edges from 0 as the RTL does.
     - Minor
     - Count edges from 1 in the bench and make ready and the datasheet agree.
     - logic bench.
     - Not built yet. It comes with the decimator's logic.
   * - E9
     - One unknown bit after release leaves the window count and over unknown until reset.
     - Minor
     - Resolve the bit to 0 or 1 at the input register; the reset test drives an unknown bit after release.
     - reset test.
     - Not built yet. It comes with the decimator's logic.
   * - E10
     - The flow script cannot fail on a bad constraint, and one SPEF serves both corners.
     - Minor
     - Fail on any SDC warning or check_setup finding; max RC at slow and min RC at fast.
     - flow rows.
     - Not built yet. It comes with the decimator's logic.
   * - E11
     - The flow's slack figures are the reset port's delay and the reset release's removal check, not the register paths.
     - Minor
     - Slack per path group; a buffered reset tree.
     - flow rows.
     - Not built yet. It comes with the decimator's logic.
   * - E12
     - 30 samples fix the offset's sigma only to about 13 %.
     - Minor
     - A 100-sample run at tt on the extracted first integrator, outside CI.
     - `make offset-mc`, recorded in doc/crossings.md.
     - Built. Mean +0.160 mV, sigma 0.917 mV, -2.59 to +2.91 mV at mean +- 3 sigma (offset, 100 samples, tt, extracted first integrator).
   * - F1
     - A chopped first amplifier loses part of y1 at every chop transition, because the arriving inverter brings its gate-drain and gate charge from the other side, and the loop does not shape that loss.
     - Serious
     - Budget of 0.1 % a transition at every corner, neutralisers from each inverter's gate to the other inverter's drain, proven on a short bench of the extracted amplifier before the mode is built.
     - chop_step (crossings/prindel_crossings.toml, `make chop-step`) at tt, ss_cold and ff_hot; the model's SQNR against the loss (`make chop-sqnr`, doc/chop.md).
     - Not met. Three recorded attempts (doc/design-notes.md, doc/chop.md), the best 0.112 % at tt, -0.008 % at ss_cold and 0.171 % at ff_hot (chop_step, extracted amplifier). The model's ideal loop reads 80.0 dB unchopped, 78.1 dB at 0.1 % and 71.9 dB at 0.3 %. The chopped mode is not built and stands in signoff/pending.
   * - F2
     - An output chopper sized for 10 kOhm puts about 0.27 pF on each output and breaks settling.
     - Serious
     - Output chopper of about 5 units, one transmission gate a switch, sized on the settle bench.
     - settle row at ss_cold with the choppers in place.
     - Not built. The chop_step bench uses 5-unit gates, but settling with the choppers was not simulated, because the loss of F1 rules the mode out first.
   * - F3
     - Choppers of unit gates and a divider of kit flops would put mod_sine near 41 minutes.
     - Serious
     - One wide device a switch and a divider of a few transistors a stage, with the cost a cycle measured on a 64-cycle mod_dc.
     - mod_dc cost a cycle before and after.
     - Not built. The choppers are one device a switch, but the divider that counted right at every corner holds 110 transistors (doc/design-notes.md), about the count of a divider of kit flops. No modulator run with the choppers was made.
   * - F4
     - A 25-bit sinc3 output wraps at positive full scale at R = 256.
     - Serious
     - 26-bit data output and a 17-bit over-current path.
     - logic bench, all-ones and all-zeros records at every R.
     - Not built yet. The decimator is later work.
   * - F5
     - A recursive sinc3 never sheds an unknown bit.
     - Serious
     - The bit is resolved to 0 or 1 at the input register.
     - reset test with an unknown bit after release.
     - Not built yet. The decimator is later work.
   * - G1
     - The sample bench read the voltage across Cs1 midway through the early-phase lead, after the top plates had started to float, so the bottom plates' recovery from phi1e's kick moved the reading without moving charge. At ss_cold it printed 0.027 % where the held charge was off by about 0.0015 %, and the model turned the spurious table into distortion (69.2 dB against 80.6 dB on transistors on one record).
     - Serious
     - The bench reads the plate difference just before phi1e starts to fall, at reltol 1e-5, and still prints the old reading as sample_voltage_pct. The model takes the held reading. The input gates were chosen again on it.
     - sample rows at every corner (int1 extracted); tests/test_sample_known.py (ideal switches with a kick planted after phi1e opens); model row at every corner.
     - Built. With four gates a side the held error reads at most 0.0042 % at ss_cold, where the old reading gives 0.0376 % (sample, int1 extracted), and the model's lowest seed reads 76.9 to 77.7 dB over the corners (model row, clean-clone run).
   * - G2
     - The model was compared with the transistors only at tt, on DC density and one-step states, where the spurious sampling table is near zero.
     - Serious
     - `make model-check` runs the mod_sine record at ss_cold and ff_hot with y1 and y2 saved, restarts the model every cycle from the transistors' states with their decision, and requires the in-band step error 6 dB under the transistors' noise and distortion.
     - `make model-check`, doc/model-check.md.
     - Met. The margin reads 6.6 dB at ss_cold and 30.0 dB at ff_hot (`make model-check`, int1 and amplifiers extracted). At 3.2 dB the ss_cold error was the transistors' second and third harmonics, and a triangle ramp on the extracted integrator (benches/sample_track.sp) showed the plates lagging a moving input by 22.7 ns near mid-scale. The model now carries that lag by level.
   * - G3
     - CI ran 35.5 minutes against its aim of 30, set by mod_sine (23.4 minutes) and the model fault, which reran the model bench's seven block decks one after another at every corner.
     - Serious
     - The model and agree benches run their block decks and records at once, one single-thread ngspice each at a lower priority. Both integrators' top-plate switches were merged (24 switches fewer) and the input gates cut to four a side. The drawn configuration runs beside the rows.
     - CI time in the README from a clean-clone run; mod_cost (crossings/prindel_crossings.toml) before and after each change.
     - Met when built: the clean-clone `.ci/run` then took 25.2 minutes on 8 cores, with 20.2 minutes of rows, mod_sine at 17.9 minutes for 2112 cycles, and 4.8 minutes of faults. mod_cost read 0.590 s a cycle before the merges and 0.493 s after, side by side. The present CI time is under H5.
   * - G4
     - doc/model-sweep.md predated the five gates, its rerun failed when the overload deck hit its 15 minutes, and `make sweep` ended its model runs with `; true`, so a crash there was hidden.
     - Minor
     - The overload deck runs first and alone with 40 minutes. Each model run is judged from its own report, where only a missed stretch row may pass, and the record is written even after a failed run, naming it.
     - `make sweep`, doc/model-sweep.md.
     - Built. The last `make sweep` passed, the overload deck taking 152 s alone and the three model benches 2.1 to 3.2 minutes each (doc/model-sweep.md).
   * - G5
     - The offset bench tied both references to the input common mode, so a mismatch between the Ccm charged to vrefp and to vrefn, or between the DAC's switches, never appeared.
     - Serious
     - The bench runs with vrefp = 1.3 V and vrefn = 0.5 V and the decision alternating every cycle, as the mean of the alternation started at v = +1 and at v = -1, which cancels the finite gain's share of about 0.8 mV. The tied reading is printed beside.
     - offset row (30 samples, tt, int1 extracted); tests/test_offset_known.py (planted gate and input sources and planted Ccm plate capacitance); `make offset-mc`.
     - Built. The row reads -2.26 to +2.85 mV at tt (30 samples) and `make offset-mc` -3.00 to +2.91 mV (100 samples), against -3.05 to +2.83 mV tied on the same 100 samples (doc/crossings.md).
   * - H1
     - The 0.1 % sample row cannot choose the input gates, because an error that follows the input level costs 0.7 dB at 0.005 % and 7 dB at 0.0185 %, while one that follows the previous reference costs nothing measurable up to 0.3 %.
     - Serious
     - The bench prints the level part (mean after either reference) and the reference part at every level, and an own row holds the level part within 0.005 % at every corner. The gates are the fewest a side that hold it, from records of two, three, four and five.
     - sample_level_pct at every corner; model row; doc/design-notes.md, Sample bench read the voltage across Cs1 after its charge was fixed.
     - Built. Two and three gates a side read a level part of 0.0275 % and 0.0058 % at ss_cold, four 0.0029 % and five 0.0031 %, so four are kept, drawn and LVS clean (doc/design-notes.md).
   * - H2
     - Two SNDR figures from 2048-cycle records cannot judge the model, because one record's SNDR spreads by about 2.6 dB and the difference of two by 3.4 to 3.9 dB.
     - Serious
     - The one-step check of G2 judges the model, with both SNDR figures printed beside and not judged.
     - `make model-check`, doc/model-check.md.
     - As G2.
   * - H5
     - CI cannot hold 30 minutes once the next steps land, because each of the three serial terms (analog configurations, rows, faults) grows with them.
     - Serious
     - The analog configuration runs beside the rows, the faults' model bench runs its decks at once, and mod_sine is cut towards 18 minutes by a smaller netlist.
     - CI time in the README, by term, from a clean-clone run.
     - Not met in this version. The clean-clone run took 37.5 minutes: 28.6 minutes of rows, mod_sine at 23.6 minutes, and 8.8 minutes of faults, because the settle deck that steps from the running common mode costs 268 s against 70 s (README, doc/design-notes.md).
   * - I1
     - Settle stepped from reset, outputs at 0.5 V; from the running common mode the slower step took 313.5 ns at ss_cold.
     - Serious
     - Steps after 40 alternating cycles; inverters at L = 1.5.
     - settle, int1_settle.
     - Built. 237.6 ns, extracted.
   * - I2
     - bit was given valid 20 ns after clk rises; for 1 mV it moves 26.3 ns after (ss_cold). ready rises on edge 65, not 64.
     - Minor
     - Stable at the falling edge; 26.3 ns input delay.
     - comp, flow, logic.
     - Built.
