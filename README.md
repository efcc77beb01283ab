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
