# Prindel

Prindel is a second-order, 1-bit switched-capacitor delta-sigma modulator for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It samples a differential input at 1.6 MHz and delivers a bitstream whose density carries the input over an 8 kHz band, for the phase-current and vibration channels of a motor-drive controller. Both integrators are built on the self-biased digital inverter amplifier: three equal inverters (two main, one biasing) between rails set by a pfet/nfet feedback pair, with anti-parallel pfet pseudo-resistors holding each summing node at the biasing inverter's trip point.

![Block diagram](doc/block_diagram.png)

doc/block_diagram.png is generated from doc/block_diagram.dot by `make diagram`.

## Loop

Both integrators delay, and one reference pair serves both DACs:

    y1[n+1] = y1[n] + a1 (u[n] - v[n])         a1 = Cs1/Cf1 = 0.25
    y2[n+1] = y2[n] + a2 (y1[n] - b2 v[n])     a2 = Cs2/Cf2 = 0.5, b2 = Cd2/Cs2 = 0.5
    v[n]    = sign(y2[n])

Full scale is +-0.8 V differential (vrefp = 1.3 V, vrefn = 0.5 V). Each integrator carries a common-mode-only switched-capacitor path (Ccm) that centres its outputs at 0.9 V.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| vinp, vinn | analog in | common mode 0.9 V, +-0.4 V each side at full scale |
| vrefp, vrefn | analog in | 1.3 V and 0.5 V |
| clk | digital in | 1.6 MHz, duty 50 +- 1 % |
| rst | digital in | high: integrators reset |
| bit | digital out | 1 for v = +1, valid from phi1 rise + 20 ns to the next phi1 rise |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file: prindel_amp1, prindel_amp2, prindel_tg, prindel_int1, prindel_int2, prindel_dac, prindel_comp, prindel_phases, prindel_core |
| benches/ | ngspice decks, one per figure, their fixtures and the post scripts of the modulator benches |
| analysis/ | bitstream reading, spectrum and density, the ideal loop |
| tests/ | pytest tests of analysis/ and of the offset bench (tests/cases/ holds its known-answer deck) |
| signoff/ | prindel.toml, the locked prindel.limits.toml and the open items in pending |
| doc/ | design review, design notes, block diagram |

## Running

You need `signoff`, the project's sign-off tool, with ngspice 45, Python 3 with NumPy and pytest, and the SKY130 kit under $PDK_ROOT.

    make sim     # the modulator at typical: density, power and SNDR
    make test    # unit tests, then signoff run on signoff/prindel.toml, then the open items

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending, which `make test` prints at the end. `.ci/run` installs what it uses and calls `make test`.

While designing, run one bench at one corner, for example `signoff sim signoff/prindel.toml settle --corner ss_cold`.

## Results

All figures below are from the schematic (no block is drawn yet), from one `signoff run signoff/prindel.toml -j 8` of this version on an 8-core machine, which took 17 minutes. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V) and ff_hot (ff, 125 C, 1.98 V). Rows marked (own) are the project's own rows; the others are the specification's.

| Figure | Limit | Result | Where |
|---|---|---|---|
| SNDR, -6 dBFS sine, 2048 cycles, whole modulator (mod_sine) | at least 68 dB | 77.6 dB (ideal loop on the same record: 78.8 dB) | tt |
| Density, DC input +0.25 of full scale, 256 cycles (mod_dc) | 0.605 to 0.645 | 0.625 at every corner | tt, ss_cold, ff_hot |
| Power from vdd, phase generator included (mod_dc) | at most 500 uW | 204.9 uW (11.6 uW at ss_cold, 832.6 uW at ff_hot, not judged) | tt |
| First-integrator offset, mean +- 3 sigma of 30 samples (offset) | +-4 mV | -2.46 to +2.39 mV (stretch +-2 mV missed) | tt |
| First-integrator settling to 0.1 %, largest step (settle) | at most 290 ns | 284 ns | ss_cold |
| Amplifier DC gain at 0.9 V out (amp_dc) | at least 30 dB | 46.0 to 48.1 dB | every corner |
| Lowest gain over 0.9 +- 0.3 V out (amp_dc, own) | at least 30 dB | 43.6 dB | ff_hot |
| Integrator loop phase margin, differential and common mode (loop_pm) | at least 60 deg | 79.7 deg | tt |
| Amplifier start-up from a dead supply (startup) | at most 20 us | 8.8 us | ss_cold |
| Non-overlap gap (phases, own) | 4 to 15 ns | 6.5 to 8.2 ns | every corner |
| Early-phase lead (phases, own) | 1.5 to 6 ns | 3.0 to 3.9 ns | every corner |
| Output common-mode shift, +-25 mV input common mode (cm, own) | +-100 mV | -51.7 to +48.6 mV | every corner |
| Summing-node leak over 0.9 +- 0.35 V out (leak, own) | at most 1.1 nA | 0.057 nA | ff_hot |
| Cs1 sampling error after either reference (sample, own) | at most 0.1 % | 0.013 % | ss_cold |
| Quantizer wrong decisions (comp, own) | 0 | 0 | every corner |
| Quantizer decision time, 1 mV (comp, own) | at most 20 ns | 13.1 ns | ss_cold |

The settling figure leaves 2 % of margin at ss_cold, which the drawn layout's parasitics will use up; it is the first figure to watch when the first integrator is extracted. The real-number model, the controller and its flow, the drawn first integrator and the planted faults are not built yet, and their rows stand in signoff/pending.

Simulation cost: the whole modulator takes about 0.5 s a clock cycle in ngspice under a full 8-core sign-off run (mod_sine: 2112 cycles in 17 minutes; mod_dc: 290 cycles in 2.6 minutes), and about 0.3 s a cycle alone (a 40-cycle run: 20.4 s with default options, 14.9 s with KLU, each with about 4 s of model loading). The modulator decks use KLU. mod_sine is the longest run and sets the sign-off's wall time. `.ci/run` on a fresh clone with an empty HOME took 19.5 minutes on 8 cores, 1.5 of them for the unit tests, and gave the same figures.

The measurement code is checked by `python3 -m pytest -q tests`: spectrum, density and bitstream reading against known answers, the post scripts on synthetic bitstreams, and the offset bench against planted sources (tests/test_offset_known.py, about 90 s of ngspice). With a periodic Hann window, a 2048-point record of the ideal loop reads between 74.9 and 89 dB depending on the tone's bin and phase; mod_sine uses bin 3 (2343.75 Hz) at 45 degrees, whose ideal figure (78.8 dB) lies near the middle of its phase sweep.
