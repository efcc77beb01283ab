# Prindel

Prindel is a second-order, 1-bit switched-capacitor delta-sigma modulator for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It samples a differential input at 1.6 MHz and delivers a bitstream whose density carries the input over an 8 kHz band, for the phase-current and vibration channels of a motor-drive controller. Both integrators are built on the self-biased digital inverter amplifier: three equal inverters (two main, one biasing) between rails set by a pfet/nfet feedback pair, with anti-parallel pfet pseudo-resistors holding each summing node at the biasing inverter's trip point.

![Block diagram](doc/block_diagram.png)

doc/block_diagram.png is generated from doc/block_diagram.dot by `make diagram`.

## Results

The table gives each row's figure from the clean-clone `.ci/run` of this version (`signoff run` on both configurations), with its corner and the netlist it was simulated on. You can repeat any of them with `signoff sim signoff/prindel.toml BENCH --corner CORNER`. The first integrator (prindel_int1 with prindel_amp1 and its switches) and prindel_amp2 are drawn, so benches that hold them simulate their extracted netlists, while the phase generator, comparator, DACs and the second integrator's own capacitors stay schematic. signoff prints "met on the schematic" for every bench that still holds an undrawn cell, even where the first integrator in it is extracted. The model takes its parameters from block runs on the same netlists. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V) and ff_hot (ff, 125 C, 1.98 V). Rows marked (own) are the project's own rows, and the others are the specification's.

| Figure | Limit | Result | Corner | Netlist |
|---|---|---|---|---|
| SNDR, -6 dBFS, 8 kHz band, 65536 cycles, lowest of eight seeds (model) | at least 68 dB | 77.3 dB, mean 77.8 dB, spread 0.7 dB (tt 77.8 dB, mean 78.3, spread 0.9; ss_cold 77.4 dB, mean 78.1, spread 1.1) | ff_hot | model, parameters from int1, amp1, amp2 extracted |
| The same, stretch (model) | at least 76 dB | met at every corner (lowest 77.3 dB at ff_hot) | ff_hot | as above |
| Noise estimate from .noise and kT/C, SNR at -6 dBFS (model, printed) | none | 81.2 dB (83.1 dB at tt, 84.5 dB at ss_cold) | ff_hot | as above |
| Model against transistors, 256-cycle density at u = -0.5, 0, +0.5 (agree) | at most 2 % of full-scale range | 0.39 % | tt | int1, amp1, amp2 extracted |
| Model's next y1 from the transistors' states and decision, RMS (agree, own) | at most 0.1 % of the reference | 0.027 % | tt | int1, amp1, amp2 extracted |
| The same for y2 (agree, own) | at most 1 % of the reference | 0.646 % | tt | int1, amp1, amp2 extracted |
| SNDR, -6 dBFS sine, 2048 cycles, whole modulator (mod_sine) | at least 68 dB | 82.7 dB (ideal loop on the same record: 78.8 dB) | tt | int1, amp1, amp2 extracted |
| Density, DC input +0.25 of full scale, 256 cycles (mod_dc) | 0.605 to 0.645 | 0.625 at every corner | all three | int1, amp1, amp2 extracted |
| Power from vdd, vdda1 and vdda2, phase generator included (mod_dc) | at most 500 uW | 379.4 uW (20.0 uW at ss_cold, 1589.5 uW at ff_hot, not judged) | tt | int1, amp1, amp2 extracted |
| First-integrator offset, mean +- 3 sigma of 30 samples, real references, mean of both alternating decision orders (offset) | +-4 mV | -2.58 to +2.72 mV (stretch +-2 mV missed) | tt | int1 extracted, phases schematic |
| First-integrator settling to 0.1 %, slower of both full-scale steps from the running common mode (settle) | at most 290 ns | 237.6 ns (221.9 ns for the other step) | ss_cold | int1 extracted, phases schematic |
| The same, phases from bench buffers (int1_settle, signoff/int1.toml) | at most 290 ns | 237.7 ns | ss_cold | extracted |
| Amplifier DC gain at 0.9 V out (amp_dc) | at least 30 dB | 43.6 to 48.1 dB | every corner | extracted |
| Lowest gain over 0.9 +- 0.3 V out (amp_dc, own) | at least 30 dB | 41.3 dB | ff_hot | extracted |
| Integrator loop phase margin, differential and common mode (loop_pm) | at least 60 deg | 81.1 deg | tt | extracted amplifiers |
| Amplifier start-up from a dead supply (startup) | at most 20 us | 6.95 us | ss_cold | int1, amp1, amp2 extracted |
| Controller bench and reset test (logic) | 0 failures | 0 | none | RTL with the model |
| Controller through OpenROAD: violations, setup and hold slack at slow and fast, 5 % derate (flow) | 0, at least 0 ns, at least 0 ns | 0, 19.792 ns, 0.085 ns | slow and fast | sky130hd |
| Non-overlap gap (phases, own) | 4 to 15 ns | 6.5 to 8.2 ns | every corner | schematic |
| Early-phase lead (phases, own) | 1.5 to 6 ns | 3.0 to 4.0 ns | every corner | schematic |
| Output common-mode shift, +-25 mV input common mode (cm, own) | +-100 mV | -56.2 to +45.0 mV | every corner | int1, amp1, amp2 extracted |
| Summing-node leak over 0.9 +- 0.35 V out, an upper bound set by the simulator's gmin (leak, own) | at most 1.1 nA | 0.037 nA | ff_hot | int1 extracted |
| Charge held on Cs1 when phi1e opens against the driven input, after either reference, nine input levels (sample, own) | at most 0.1 % | 0.0028 % | ss_cold | int1 extracted |
| Its part that follows the input level (sample, own) | at most 0.005 % | 0.0028 % | ss_cold | int1 extracted |
| Quantizer wrong decisions (comp, own) | 0 | 0 | every corner | schematic |
| Quantizer decision time, 1 mV (comp, own) | at most 20 ns | 13.1 ns | ss_cold | schematic |

Power spreads widely over the corners because the self-biased inverters run in weak inversion when slow and cold and in strong inversion when fast and hot. The specification judges power at typical only. The settle bench runs 40 cycles at u = 0 with the decision alternating, so that both outputs reach their running common mode (0.888 to 0.892 V at ss_cold), then steps by the full scale in both directions and judges the slower step. Stepped from the reset state, where the outputs sit at the summing-node level, the former amplifier read 262.6 ns, while from the running common mode it took 313.5 ns. The main inverters are therefore 133.33/1.5 and 50/1.5, at the same gate area as before (doc/design-notes.md, Settling from the operating state, slow and cold). The sample rows read the charge that Cs1 holds when phi1e opens, and the own row sample_level_pct holds the part of it that follows the input level, which the model turns into distortion, within 0.005 % of full scale. Four transmission gates a side are the fewest that hold it at every corner (doc/design-notes.md, Sample bench read the voltage across Cs1 after its charge was fixed). The model's lowest seed now reads 77.3 dB at ff_hot to 77.8 dB at tt (lowest of eight seeds) over the corners, and the stretch row of 76 dB is met at every corner. `make model-check` restarts the model every cycle from the transistors' states on the mod_sine record. Its in-band prediction error lies 14.3 dB under the transistors' noise and distortion at ss_cold and 22.7 dB at ff_hot, against the 6 dB required (doc/model-check.md). At ss_cold that margin needed a term the block benches at DC could not give: the bottom plates lag a moving input by up to 0.036 of a cycle near mid-scale, and the lag, read from a triangle ramp by benches/sample_track.sp, turns the sine's slope into third-harmonic distortion (doc/design-notes.md, Model against transistors on the sine record, slow and cold). The offset row reads the mean of the two alternating decision orders with the real references. `make offset-mc` reads -2.61 to +2.80 mV over 100 samples, and -2.63 to +2.68 mV on the same samples with the references tied to the common mode, so the stretch offset of +-2 mV is missed (doc/crossings.md). The chopped first integrator that would lower the offset is not built. Its best chopper lost 0.171 % of y1 a transition at ff_hot against a budget of 0.1 %, after three recorded attempts on the amplifier before its inverters went to L = 1.5 (doc/chop.md), and it stands in signoff/pending. doc/model-sweep.md holds the model's level sweeps at every corner and the overload record from the last `make sweep`. doc/crossings.md records the single runs outside the sign-off corners. doc/datasheet.md gives the figures for a user of the block.

![Drawn first integrator](doc/int1_layout.png)

The drawn first integrator measures 119.0 x 226.7 um (doc/int1_layout.png, rendered from build/gds/prindel_int1.gds by `python3 layout/render.py build/gds/prindel_int1.gds doc/int1_layout.png 700`). Its 44 unit capacitors of 125 fF sit in a common-centroid array with a ring of dummy units, the amplifier below it, and the 22 switches in columns beside the amplifier. The four common-mode capacitors form a common-centroid quad at the top of the array (xcpa and xcpb over xcnb and xcna), with top-plate lanes of equal reach that join Cs1's top plates at the inner switch columns. The amplifier's inverter rows read dummy, C, A B B A, C, dummy, one pfet row over one nfet row, with two fingers to each inverter. N-taps stand beside the inverter row and beside M1, because the 66.7 um pfet fingers would otherwise lie more than 15 um from a tap. Every tap strip of both amplifiers carries mcon and met1 along its length, so no tap hangs on a long run of local interconnect.

## Loop

Both integrators delay, and one reference pair serves both DACs:

    y1[n+1] = y1[n] + a1 (u[n] - v[n])         a1 = Cs1/Cf1 = 0.25
    y2[n+1] = y2[n] + a2 (y1[n] - b2 v[n])     a2 = Cs2/Cf2 = 0.5, b2 = Cd2/Cs2 = 0.5
    v[n]    = sign(y2[n])

Full scale is +-0.8 V differential (vrefp = 1.3 V, vrefn = 0.5 V). Each integrator carries a common-mode-only switched-capacitor path (Ccm) that centres its outputs at 0.9 V.

## Model

model/prindel_model.sv is a real-number model of the core with one update a clock cycle. Each integrator applies its capacitor ratios and its amplifier's gain against output level, and clips its state where the inverters' outputs stop. The first integrator adds the share of a step left when phi2e opens against step size, the error of the charge held on Cs1 when phi1e opens against input level and the previous reference (nine levels, finer near mid-scale), the plates' lag behind a moving input against level (15 levels), the summing-node leak, the offset and one Gaussian noise draw a cycle. The comparator decides on the sign of y2, and the DAC feeds back the same reference to both integrators. The model bench (benches/model_bench.py) runs amp_dc, settle, sample, sample_track, leak, offset, loop_pm and amp_noise at its corner on the same netlists as the rows, takes the capacitors from the integrators' schematics at the corner's MIM values, and runs the model in Icarus over 65536 cycles at -6 dBFS with eight fixed seeds. The block decks run at once, one single-thread ngspice each, and so do the eight records. The settle bench reads each step from the running common mode where a normal phase 2 opens, in both directions, and the table takes the mean of the two, the sample bench reads the plate difference just before phi1e starts to fall, and the offset bench gives the mean of the two alternating decision orders, so each table holds what the integrator carries into the next phase. It prints each seed's SNDR, their mean and spread, and sndr_db as the lowest, which is what the row judges. a1 comes from the settle bench's settled full-scale step, because the amplifier's overlap and the wiring add capacitance across Cf1.

The noise is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis. It sums the sampling-phase kT/C of Cs1 and both Ccm of an input, the amplifier's in-band input noise, and the summing node's noise in the first integrator's integration-phase loop. Only the charge that Cs1 and the two Ccm top plates carry away when phi2e opens stays in the integrator, so the summing-node noise is referred to the input by (Cs1 + 2 Ccm)/Cs1. `make noise-check` checks that referral by transient with seeded gate sources on the extracted first integrator (doc/design-notes.md, Wideband noise referred from the wrong node). The leak bench's DC points converge only through the simulator's gmin stepping, so its figure, and the model's leak taken from it, is an upper bound.

The model can also chop the first integrator (`chop_period`, `chop_loss` in its parameter file), which doc/chop.md uses to set the chopper's loss budget.

The agree bench (benches/agree_bench.py) runs the whole modulator on transistors at DC inputs of -0.5, 0 and +0.5 of full scale for 290 cycles at tt, and compares the 256-cycle density with the model's. A density that close to (1 + u)/2 says little about the model's parameters, so the bench also restarts both model integrators from the transistors' y1 and y2 every cycle, applies the transistors' decision, and compares the step that follows with the transistors' next states. Its three transistor records run at once beside the block decks.

`make model-check` does the same on the mod_sine record at ss_cold and ff_hot, where a one-record SNDR cannot judge the model: the model's next y1 less the transistors', over a1 and windowed like the bitstream, must lie at least 6 dB under the transistors' in-band noise and distortion. doc/model-check.md holds the margins, written by model/model_check.py.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| vdda1, vdda2 | supply | 1.8 V, the first and second integrators' amplifiers; tie to vdd outside the core |
| vinp, vinn | analog in | common mode 0.9 V, +-0.4 V each side at full scale |
| vrefp, vrefn | analog in | 1.3 V and 0.5 V |
| clk | digital in | 1.6 MHz, duty 50 +- 1 % |
| rst | digital in | high: integrators reset |
| bit | digital out | 1 for v = +1; changes after the rising clk edge, later as the comparator's input nears zero, and is stable at the falling clk edge, where prindel_ctrl registers it |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: prindel_amp1, prindel_amp2, prindel_tg, prindel_int1, prindel_int2, prindel_dac, prindel_comp, prindel_phases, prindel_core, and prindel_chop and prindel_chopclk, the chopper and its divider, which the core does not use |
| layout/ | prindel_layout.py, the klayout.db script that draws prindel_tg, prindel_amp1, prindel_amp2 and prindel_int1 into build/gds, and render.py for the layout picture |
| crossings/ | the configuration of the runs outside CI (crossing corners, the noise check, the overload record, chop_step, the model check's transistor records, mod_cost) and the switch-resistance deck |
| benches/ | ngspice decks, one per figure, their fixtures and shared measurement files, the post scripts of the modulator benches, of mod_cost and of chop_step, and the model, agree and noise-check command benches |
| model/ | prindel_model.sv, the real-number model of the core, sweep.py for the level, DC and overload sweeps, model_check.py for the one-step check on the sine record, run_status.py that reads a model run's report, and chop_sweep.py for the SQNR against chop loss |
| rtl/ | prindel_ctrl.sv, the controller |
| tb/ | the model's record bench, the controller's self-checking bench around the model, its Icarus reset test, and run_logic.py that runs both |
| flow/ | the controller's OpenROAD-flow-scripts configuration (sky130hd), its constraints and run_flow.sh |
| analysis/ | bitstream reading, spectrum and density, the ideal loop, block runs for the command benches, model parameters and capacitor ratios, the agreement figures, the model check's read instants and margin, overload recovery, the transient noise check, the Ccm group sums of the extracted first integrator, the readers of the flow's and of a run's reports |
| tests/ | pytest tests of analysis/, the post scripts, the logic bench's reader and the offset and sample benches (tests/cases/ holds their known-answer decks), and the planted faults in tests/faults/ |
| signoff/ | prindel.toml (every row of the specification), int1.toml (the drawn cells: DRC, LVS, extraction and one row on the first integrator alone), the locked prindel.limits.toml and the open items in pending |
| porting/ | two patches that put back the published design's common-mode and pseudo-resistor choices, for `make porting` |
| doc/ | datasheet, design review, design notes, crossing runs, model sweeps, the chopped first integrator (chop.md), block diagram, layout picture, plots and plots.py |

## Running

You need `signoff`, the project's sign-off tool, whose last line is the verdict (only SIGNOFF PASS is signed off), with ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy, pytest and the klayout module, and the SKY130 kit under $PDK_ROOT.

    make layout     # draw the cells into build/gds
    make sim        # the modulator at typical: density, power and SNDR
    make test       # layout, the open items, then the unit tests and signoff run on signoff/int1.toml beside signoff run on signoff/prindel.toml
    make crossings  # single runs outside the sign-off corners, about two hours, logs in build/crossings
    make sweep      # model SNDR against input level at every corner, DC sweep, overload recovery (model and transistors), into doc/model-sweep.md
    make model-check  # the model restarted every cycle from the transistors' states on the sine record at ss_cold and ff_hot, into doc/model-check.md, about 25 minutes on 2 cores
    make plots      # the datasheet's curves, from the sweeps and the last agree and settle runs
    make porting    # the published design's common-mode and pseudo-resistor choices on a patched copy, logs in build/porting
    make noise-check  # stored noise of the first integrator by transient, tt and ff_hot, about 15 minutes
    make offset-mc  # 100 mismatch samples of the offset at tt, about 27 minutes on 3 cores
    make chop-step  # chop_step at tt, ss_cold and ff_hot
    make chop-sqnr  # the model's SQNR against chop loss

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending, which `make test` prints before the runs. `make test` ends with the verdict line of signoff/prindel.toml. `.ci/run` installs what it uses and calls `make test`.

While designing, run one bench at one corner, for example `signoff sim signoff/prindel.toml settle --corner ss_cold`.

## Simulation cost

With the extracted first integrator and amplifiers, the whole modulator's cost a clock cycle is measured by mod_cost (crossings/prindel_crossings.toml), which times the transient of 64 cycles at u = +0.25 at tt. Runs alone and runs beside seven others differ by up to a third, so each change was timed against the design before it, side by side on the same machine.

| Design | Cost a cycle (mod_cost, tt) |
|---|---|
| five input gates a side, own top-plate switches on every capacitor | 0.590 s |
| second integrator's Cs2, Cd2 and Ccm on one top plate and switch pair, Ccm pairs on shared bottom nodes (16 switches fewer) | 0.509 s |
| first integrator's Ccm top plates on Cs1's (8 switches fewer) | 0.493 s |
| five input gates a side against four, both merges in place | 0.461 s against 0.485 s |

The last pair differs by less than the spread of such pairs, so the gate count does not set the cost. The modulator decks use KLU and ngspice's default tolerances, because looser ones moved the model's one-step residual (doc/design-notes.md, Sign-off run over its aim after the input switches and the model's seeds). The extracted first integrator holds 22 switches and 352 wiring capacitors.

`.ci/run` on a fresh clone with an empty HOME took 37.5 minutes on 8 cores, over the 30 minutes aimed at. Its terms are serial: the rows of signoff/prindel.toml took 28.6 minutes, with signoff/int1.toml (about 6 minutes) and the unit tests (6.9 minutes) beside them, and its three planted faults 8.8 minutes. Installing the packages and drawing the layout took a few seconds. mod_sine took 23.6 minutes for 2112 cycles beside the other rows, against the 18 minutes it is aimed at and the 30 minutes its bench is allowed, and the comparator's three runs, which could start only at 22 minutes, ended the rows. In the run before the settle bench stepped from the running common mode the same terms were 25.2, 20.2, 4.8 and 17.9 minutes. The settle deck now runs 92 cycles instead of four short transients, and the model benches and the agree bench each run it beside their other decks. Side by side, the model bench at tt took 281 s against 184 s before, with the settle deck at 268 s against 70 s and every other deck within 4 % of its time before, so the added time is the settle deck's and not the amplifier's (doc/design-notes.md, Sign-off run over its aim after the settle bench stepped from the running common mode). The model bench starts its seven block decks and its eight records at once, one single-thread process each at a lower priority than signoff's own runs, and the agree bench does the same with its block decks and three transistor records.

## Tests and planted faults

The measurement code is checked by `python3 -m pytest -q tests`: spectrum, density and bitstream reading against known answers, the post scripts on synthetic bitstreams, the offset bench against planted gate and input sources and planted Ccm plate capacitance (tests/test_offset_known.py, about 5 minutes of ngspice), the sample bench's held reading against ideal switches (tests/test_sample_known.py), the settle bench's times and table against an ideal integrator with a different time constant in each direction (tests/test_settle_known.py), the model check's margin and read instants, the mod_cost post script, the model's parameter reduction, capacitor ratios and agreement figures, the ngspice run helper's parser and its runs at once, the model's records at once, and the readers of the logic bench and the flow's reports, each against garbled and missing input too. `make test` runs them in the background beside the sign-off and prints their log at the end. With a periodic Hann window, a 2048-point record of the ideal loop reads between 74.9 and 89 dB depending on the tone's bin and phase; mod_sine uses bin 3 (2343.75 Hz) at 45 degrees, whose ideal figure (78.8 dB) lies near the middle of its phase sweep.

The sign-off plants four faults, each a patch applied to a copy of the project, and each must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/int2_ccm_reference.patch | the shared bottom node of two common-mode capacitors of the second integrator reset to vrefp instead of vrefn | cm_shift_mv (cm, every corner): 396.8 mV at ff_hot in the clean-clone fault run |
| tests/faults/int1_cf_unit_missing.patch | one feedback unit of the first integrator typed as a dummy in the array map | LVS in signoff/int1.toml |
| tests/faults/int2_cd2_ratio.patch | the second integrator's DAC capacitors sized for b2 = 0.25 instead of 0.5 | sndr_db (model, every corner): 50.1 to 51.4 dB over the corners in the clean-clone fault run |
| tests/faults/ctrl_leaving_tap.patch | the controller's window count subtracts the bit one stage before the window's end | logic_failures (logic): 487 failures in the clean-clone fault run |
