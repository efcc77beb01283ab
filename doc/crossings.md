# Crossings

Prindel is signed off at three corners: tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, res and cap high) and ff_hot (ff, 125 C, 1.98 V, res and cap low), with the offset's 30 mismatch samples at tt only. The specification's ranges also allow corners where process, supply and passives do not move together. Each block's shortest bench is run once at those crossings, outside CI, and the offset's mismatch run is repeated at both extreme corners. None of these runs is part of `make test`.

Every figure on this page except the offset runs with real references and the 100-sample offset run at tt is from the schematic (`signoff sim ... --schematic`), which no longer carries the estimated wire loads of the drawn cells (amp1, amp2, tg and int1). The benches that hold the first amplifier (amp_dc, loop_pm, startup, settle, sample, leak, cm and mod_dc) and the offset runs at the extreme corners were run again on the schematics committed with this page, with the same commands as `make crossings`, once the amplifier's inverters went to L = 1.5. The comp, phases and tg_ron figures come from the earlier `make crossings` run, because the comparator, the phase generator and the transmission gate have not changed since. Each table names its corner and supply, and each row its bench.

## Corners

| Crossing | Process | Temperature | Supply | Res and cap | Run as |
|---|---|---|---|---|---|
| ff_hot at 1.62 V | ff | 125 C | 1.62 V | low | `signoff sim signoff/prindel.toml BENCH --corner ff_hot --at vdd=1.62` |
| ss_cold at 1.98 V | ss | -40 C | 1.98 V | high | `signoff sim signoff/prindel.toml BENCH --corner ss_cold --at vdd=1.98` |
| ss_cold_rc_low | ss | -40 C | 1.62 V | low | `signoff sim crossings/prindel_crossings.toml BENCH --corner ss_cold_rc_low` |
| ff_hot_rc_high | ff | 125 C | 1.98 V | high | `signoff sim crossings/prindel_crossings.toml BENCH --corner ff_hot_rc_high` |

The two passive crossings keep the temperature and supply of their extreme corner and swap only the res and cap corner. Prindel uses no kit resistor, so in practice they move the MIM capacitors against the transistors.

crossings/prindel_crossings.toml includes signoff/prindel.toml, so it carries the project's cells, benches and rows, and adds only the two passive corners and the tg_ron bench. It is kept outside signoff/ because CI runs every configuration there whole.

## Benches

| Block | Bench | Rows judged |
|---|---|---|
| amp1, amp2 | amp_dc | gain at 0.9 V out, lowest gain over 0.9 +- 0.3 V |
| both integrator loops | loop_pm | phase margin, differential and common mode, each integrator |
| self-biased start-up | startup | start-up time of each amplifier |
| int1 and its switches | settle, sample | settling to 0.1 %, Cs1 sampling error |
| int1 summing node | leak | largest leak over 0.9 +- 0.35 V out |
| int1 driving int2 | cm | output common-mode shift of each integrator |
| quantizer | comp | wrong decisions, decision time for 1 mV |
| phase generator | phases | non-overlap gap, early-phase lead |
| whole modulator | mod_dc | density at u = +0.25, power |

`signoff sim` judges every row of a bench at the corner it is given, including rows that the specification states at one corner only. The settling row (290 ns) is stated at ss_cold and the power row (500 uW) at tt, so their figures at a crossing are recorded below but bind nothing.

## Results

Every bench works at every crossing. One row is missed, on the schematic only: at ss_cold_rc_low the part of Cs1's held error that follows the input level reads 0.0209 % against 0.005 %. The extracted first integrator reads 0.0034 % there (`signoff sim crossings/prindel_crossings.toml sample --corner ss_cold_rc_low`), and the amplifier before the change read 0.0204 % on the schematic and 0.0036 % extracted in the same runs, so the miss comes from the schematic's missing wiring capacitance on the top plates, not from the amplifier. The sample rows judge the extracted integrator, and the miss stands in signoff/pending.

### ff_hot at 1.62 V

| Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|
| amp_dc | gain at 0.9 V, lowest of both amplifiers | at least 30 dB | 45.1 dB | met |
| amp_dc | lowest gain over 0.9 +- 0.3 V | at least 30 dB | 43.0 dB | met |
| loop_pm | lowest phase margin | at least 60 deg | 80.4 deg | met |
| startup | longest start-up | at most 20 us | 3.20 us | met |
| settle | settling to 0.1 %, slower full-scale step from the running common mode | 290 ns at ss_cold only | 16.7 ns | not binding |
| sample | largest Cs1 held error | at most 0.1 % | 0.0005 % | met |
| sample | its part that follows the input level | at most 0.005 % | 0.0005 % | met |
| leak | largest leak | at most 1.1 nA | 0.059 nA | met |
| cm | common-mode shift | +-100 mV | -54.6 to +43.6 mV | met |
| comp | wrong decisions | 0 | 0 | met |
| comp | decision time, 1 mV | at most 20 ns | 4.74 ns | met |
| phases | non-overlap gap | 4 to 15 ns | 8.20 to 8.21 ns | met |
| phases | early-phase lead | 1.5 to 6 ns | 3.76 to 3.83 ns | met |
| mod_dc | density, u = +0.25 | 0.605 to 0.645 | 0.625 | met |
| mod_dc | power from vdd | 500 uW at tt only | 387.2 uW | not binding |

### ss_cold at 1.98 V

| Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|
| amp_dc | gain at 0.9 V, lowest of both amplifiers | at least 30 dB | 45.8 dB | met |
| amp_dc | lowest gain over 0.9 +- 0.3 V | at least 30 dB | 45.3 dB | met |
| loop_pm | lowest phase margin | at least 60 deg | 79.5 deg | met |
| startup | longest start-up | at most 20 us | 6.33 us | met |
| settle | settling to 0.1 %, slower full-scale step from the running common mode | 290 ns at ss_cold, 1.62 V only | 19.0 ns | not binding |
| sample | largest Cs1 held error | at most 0.1 % | 0.0014 % | met |
| sample | its part that follows the input level | at most 0.005 % | 0.0014 % | met |
| leak | largest leak | at most 1.1 nA | 0.0040 nA | met |
| cm | common-mode shift | +-100 mV | -52.5 to +45.8 mV | met |
| comp | wrong decisions | 0 | 0 | met |
| comp | decision time, 1 mV | at most 20 ns | 7.47 ns | met |
| phases | non-overlap gap | 4 to 15 ns | 5.47 ns | met |
| phases | early-phase lead | 1.5 to 6 ns | 2.58 to 2.59 ns | met |
| mod_dc | density, u = +0.25 | 0.605 to 0.645 | 0.625 | met |
| mod_dc | power from vdd | 500 uW at tt only | 488.0 uW | not binding |

### ss_cold_rc_low (ss, -40 C, 1.62 V, res and cap low)

| Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|
| amp_dc | gain at 0.9 V, lowest of both amplifiers | at least 30 dB | 44.2 dB | met |
| amp_dc | lowest gain over 0.9 +- 0.3 V | at least 30 dB | 43.6 dB | met |
| loop_pm | lowest phase margin | at least 60 deg | 79.9 deg | met |
| startup | longest start-up | at most 20 us | 8.20 us | met |
| settle | settling to 0.1 %, slower full-scale step from the running common mode | at most 290 ns | 155.7 ns | met |
| sample | largest Cs1 held error | at most 0.1 % | 0.0209 % | met |
| sample | its part that follows the input level | at most 0.005 % | 0.0209 % | missed |
| leak | largest leak | at most 1.1 nA | 0.0032 nA | met |
| cm | common-mode shift | +-100 mV | -56.9 to +40.7 mV | met |
| comp | wrong decisions | 0 | 0 | met |
| comp | decision time, 1 mV | at most 20 ns | 10.3 ns | met |
| phases | non-overlap gap | 4 to 15 ns | 8.21 to 8.22 ns | met |
| phases | early-phase lead | 1.5 to 6 ns | 3.92 to 3.93 ns | met |
| mod_dc | density, u = +0.25 | 0.605 to 0.645 | 0.625 | met |
| mod_dc | power from vdd | 500 uW at tt only | 17.3 uW | not binding |

The settling row is stated when slow, at -40 C and 1.62 V, which this crossing shares with ss_cold, so it is judged here.

### ff_hot_rc_high (ff, 125 C, 1.98 V, res and cap high)

| Bench | Figure | Limit | Result | Status |
|---|---|---|---|---|
| amp_dc | gain at 0.9 V, lowest of both amplifiers | at least 30 dB | 43.6 dB | met |
| amp_dc | lowest gain over 0.9 +- 0.3 V | at least 30 dB | 41.3 dB | met |
| loop_pm | lowest phase margin | at least 60 deg | 80.3 deg | met |
| startup | longest start-up | at most 20 us | 0.70 us | met |
| settle | settling to 0.1 %, slower full-scale step from the running common mode | 290 ns at ss_cold only | 12.4 ns | not binding |
| sample | largest Cs1 held error | at most 0.1 % | 0.0003 % | met |
| sample | its part that follows the input level | at most 0.005 % | 0.0003 % | met |
| leak | largest leak | at most 1.1 nA | 0.037 nA | met |
| cm | common-mode shift | +-100 mV | -52.4 to +45.6 mV | met |
| comp | wrong decisions | 0 | 0 | met |
| comp | decision time, 1 mV | at most 20 ns | 6.09 ns | met |
| phases | non-overlap gap | 4 to 15 ns | 6.49 to 6.51 ns | met |
| phases | early-phase lead | 1.5 to 6 ns | 2.99 to 3.04 ns | met |
| mod_dc | density, u = +0.25 | 0.605 to 0.645 | 0.625 | met |
| mod_dc | power from vdd | 500 uW at tt only | 1583.1 uW | not binding |

`signoff sim` prints the power here as missed, because it holds the power row to this corner too. The specification states power at typical only, so the figure is recorded and binds nothing.

## First-integrator offset at the extreme corners

Each run is `signoff sim signoff/prindel.toml offset --samples 30 --corner CORNER --schematic`, with the project's fixed seeds, on the inverters at L = 1.5. Sigma is the standard deviation of the 30 samples (n - 1).

| Corner | Reading | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit | Status |
|---|---|---|---|---|---|---|---|
| ss_cold (-40 C, 1.62 V) | offset_mv | -0.054 mV | 0.788 mV | -2.42 mV | +2.31 mV | +-4 mV | within |
| ss_cold (-40 C, 1.62 V) | offset_tied_mv | -0.049 mV | 0.768 mV | -2.35 mV | +2.26 mV | +-4 mV | within |
| ff_hot (125 C, 1.98 V) | offset_mv | -0.056 mV | 0.776 mV | -2.38 mV | +2.27 mV | +-4 mV | within |
| ff_hot (125 C, 1.98 V) | offset_tied_mv | -0.059 mV | 0.768 mV | -2.36 mV | +2.25 mV | +-4 mV | within |

The offset row binds at tt alone, so these figures are recorded and bind nothing. The stretch row (+-2 mV) is missed at both corners, as it is at tt. On the schematic the two alternation orders read +0.974 and -1.082 mV on average at ss_cold and +0.955 and -1.066 mV at ff_hot, and their mean cancels that finite-gain share. The samples follow the order of the devices in the netlist, so a change that reorders a bench's instances draws a new set with the same seeds.

## First-integrator offset with real references

The offset bench reads its row figure (offset_mv) with vrefp = 1.3 V and vrefn = 0.5 V and the decision alternating every cycle, as the mean of the run whose alternation starts at v = +1 (offset_plus_first_mv) and the run that starts at v = -1 (offset_minus_first_mv). Either order alone holds y1 on one side of zero, and the amplifier's finite gain then reads as about 0.8 mV that the modulator does not have. On the same mismatch draw the bench prints the reading with both references tied to 0.9 V and v held at +1 (offset_tied_mv), which is how the row was read before. Each run simulates the extracted first integrator with the phase generator on its schematic, on seeds 1 to 30. Mean and sigma (n - 1) are taken from the samples' logs, and the row's bound agrees with the one that signoff prints. Only offset_mv is judged.

This version (inverters at L = 1.5) was run at tt, the row's own run on three transients a sample:

    signoff sim signoff/prindel.toml offset --corner tt -j 2

| Corner | Reading | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit | Status |
|---|---|---|---|---|---|---|---|
| tt (27 C, 1.8 V) | offset_mv | +0.068 mV | 0.883 mV | -2.58 mV | +2.72 mV | +-4 mV | met |
| tt (27 C, 1.8 V) | offset_plus_first_mv | +0.937 mV | 0.883 mV | -1.71 mV | +3.59 mV | +-4 mV | within |
| tt (27 C, 1.8 V) | offset_minus_first_mv | -0.801 mV | 0.884 mV | -3.45 mV | +1.85 mV | +-4 mV | within |
| tt (27 C, 1.8 V) | offset_tied_mv | +0.016 mV | 0.894 mV | -2.67 mV | +2.70 mV | +-4 mV | within |

The stretch row (+-2 mV) is missed. The runs below were made on the amplifier before, with 100/2 and 37.5/2 inverters.

The amplifier before (four input gates a side, the Ccm top plates joined to Cs1's) was run at tt, the row's own run on three transients a sample:

    signoff sim signoff/prindel.toml offset --corner tt -j 2 --out build/try/offset_tt

| Corner | Reading | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit | Status |
|---|---|---|---|---|---|---|---|
| tt (27 C, 1.8 V) | offset_mv | +0.290 mV | 0.852 mV | -2.26 mV | +2.85 mV | +-4 mV | met |
| tt (27 C, 1.8 V) | offset_plus_first_mv | +1.085 mV | 0.855 mV | -1.48 mV | +3.65 mV | +-4 mV | within |
| tt (27 C, 1.8 V) | offset_minus_first_mv | -0.504 mV | 0.848 mV | -3.05 mV | +2.04 mV | +-4 mV | within |
| tt (27 C, 1.8 V) | offset_tied_mv | +0.249 mV | 0.830 mV | -2.24 mV | +2.74 mV | +-4 mV | within |

The stretch row (+-2 mV) is missed. The real references move the mean by +0.04 mV against the tied reading on these samples. The runs below were made before, while the row read the alternation started at v = +1 alone and the bench printed the order +1, -1, -1, +1 as offset_centred_mv.

With five input gates a side and the Ccm top plates joined to Cs1's, the bench was run at tt alone. The run is the row's own and took 12 minutes on two cores:

    signoff sim signoff/prindel.toml offset --corner tt -j 2 --out build/offset-tt-merged

| Corner | Reading | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit | Status |
|---|---|---|---|---|---|---|---|
| tt (27 C, 1.8 V) | offset_mv | +0.800 mV | 0.700 mV | -1.30 mV | +2.90 mV | +-4 mV | met |
| tt (27 C, 1.8 V) | offset_tied_mv | -0.054 mV | 0.686 mV | -2.11 mV | +2.00 mV | +-4 mV | within |
| tt (27 C, 1.8 V) | offset_centred_mv | +0.008 mV | 0.697 mV | -2.08 mV | +2.10 mV | +-4 mV | within |

The stretch row (+-2 mV) is missed. The runs below were made on the first integrator before that change, with its own top-plate switches on each Ccm. The tt run took 16.5 minutes on two cores, and each extreme corner about 30 minutes on one core. They have not been repeated since.

    signoff sim signoff/prindel.toml offset --corner tt -j 2 --out build/offset-tt
    signoff sim signoff/prindel.toml offset --corner ss_cold --samples 30 -j 1 --out build/offset-ss_cold
    signoff sim signoff/prindel.toml offset --corner ff_hot --samples 30 -j 1 --out build/offset-ff_hot

| Corner | Reading | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit | Status |
|---|---|---|---|---|---|---|---|
| tt (27 C, 1.8 V) | offset_mv | +1.011 mV | 1.053 mV | -2.15 mV | +4.17 mV | +-4 mV | missed |
| tt (27 C, 1.8 V) | offset_tied_mv | +0.152 mV | 1.068 mV | -3.05 mV | +3.36 mV | +-4 mV | within |
| tt (27 C, 1.8 V) | offset_centred_mv | +0.202 mV | 1.054 mV | -2.96 mV | +3.36 mV | +-4 mV | within |
| ss_cold (-40 C, 1.62 V) | offset_mv | +1.275 mV | 1.041 mV | -1.85 mV | +4.40 mV | +-4 mV | outside |
| ss_cold (-40 C, 1.62 V) | offset_tied_mv | +0.198 mV | 1.007 mV | -2.82 mV | +3.22 mV | +-4 mV | within |
| ss_cold (-40 C, 1.62 V) | offset_centred_mv | +0.231 mV | 1.042 mV | -2.89 mV | +3.36 mV | +-4 mV | within |
| ff_hot (125 C, 1.98 V) | offset_mv | +1.291 mV | 1.100 mV | -2.01 mV | +4.59 mV | +-4 mV | outside |
| ff_hot (125 C, 1.98 V) | offset_tied_mv | +0.166 mV | 1.113 mV | -3.17 mV | +3.51 mV | +-4 mV | within |
| ff_hot (125 C, 1.98 V) | offset_centred_mv | +0.230 mV | 1.101 mV | -3.07 mV | +3.53 mV | +-4 mV | within |

The alternating order reads higher than the centred one by nearly the same amount in every sample: +0.792 mV at tt with five gates and the Ccm top plates on Cs1's, and +0.809, +1.044 and +1.061 mV at tt, ss_cold and ff_hot before, each with a sigma of 0.012 to 0.013 mV over the samples. That is the amplifier's finite gain on a y1 that averages -0.1 V, which the modulator does not have (doc/design-notes.md, Offset hidden by references tied to the common mode). The real references add +0.063 mV on average to the tied reading at tt with five gates and the Ccm top plates on Cs1's (centred less tied, sigma 0.10 mV), and +0.050, +0.034 and +0.064 mV before (sigma 0.10, 0.20 and 0.10 mV). The offset row binds at tt alone, so the extreme corners' figures are recorded and bind nothing.

## First-integrator offset over 100 samples at tt

The offset row is judged on 30 mismatch samples, which fix sigma only to about 13 %. `make offset-mc` runs the same bench on 100 samples at tt, outside CI:

    signoff sim signoff/prindel.toml offset --samples 100 --corner tt --seed 1 -j 3 --out build/offset-mc/run

It simulates the extracted first integrator (int1 with amp1 and its switches, from `make layout`) with the phase generator on its schematic, as the offset row does. `--seed 1` draws a set of its own (ngspice seeds 10001 to 10100), apart from the row's 30 samples (seeds 1 to 30). The run of this version took about 35 minutes on three cores beside other runs. Sigma is the standard deviation of the samples (n - 1).

| Run | Reading | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| `make offset-mc`, this version | offset_mv | 100 | +0.094 mV | 0.901 mV | -2.61 mV | +2.80 mV | +-4 mV | met |
| `make offset-mc`, this version | offset_plus_first_mv | 100 | +0.965 mV | 0.905 mV | -1.75 mV | +3.68 mV | +-4 mV | within |
| `make offset-mc`, this version | offset_minus_first_mv | 100 | -0.776 mV | 0.899 mV | -3.47 mV | +1.92 mV | +-4 mV | within |
| `make offset-mc`, this version | offset_tied_mv | 100 | +0.028 mV | 0.884 mV | -2.63 mV | +2.68 mV | +-4 mV | within |
| `make offset-mc`, 100/2 and 37.5/2 inverters | offset_mv | 100 | -0.043 mV | 0.985 mV | -3.00 mV | +2.91 mV | +-4 mV | met |
| `make offset-mc`, 100/2 and 37.5/2 inverters | offset_tied_mv | 100 | -0.113 mV | 0.980 mV | -3.05 mV | +2.83 mV | +-4 mV | within |
| `make offset-mc`, five gates, own Ccm top-plate switches, tied references | offset_mv as then read | 100 | +0.160 mV | 0.917 mV | -2.59 mV | +2.91 mV | +-4 mV | met |

The stretch row (+-2 mV) is missed. On the same 100 samples the real references move the mean by +0.07 mV against the tied reading, and the two alternation orders differ by 1.74 mV with a sigma of about 0.90 mV each, so their mean cancels the finite gain's share without widening the spread.

## Transmission-gate on-resistance

crossings/tg_ron.sp holds one prindel_tg closed (en at vdd, enb at 0) and puts both of its terminals at a signal level, 10 mV apart. The level is swept from 0.5 to 1.3 V in 50 mV steps, and the on-resistance is the 10 mV divided by the current through the gate. The deck prints the resistance at each level, the largest and its level, and stops with an error if no current flows. It runs as the tg_ron bench of crossings/prindel_crossings.toml, for example `signoff sim crossings/prindel_crossings.toml tg_ron --corner ss_cold --schematic`.

The measurement was checked once, with scratch copies of the deck run through `signoff sim` at tt, outside `make crossings`. With a plain 1 kOhm resistor in place of the gate it read 1000 Ohm at every level. With a resistance rising linearly from 1 to 2.6 kOhm over the sweep it gave a largest value of 2.6 kOhm at 1.3 V, and with the same resistance falling it gave 2.6 kOhm at 0.5 V. With the gate removed, the run stopped with an error.

| Level | ss_cold (-40 C, 1.62 V) | tt (27 C, 1.8 V) | ff_hot (125 C, 1.98 V) |
|---|---|---|---|
| 0.50 V | 0.74 kOhm | 0.57 kOhm | 0.54 kOhm |
| 0.55 V | 0.87 kOhm | 0.61 kOhm | 0.56 kOhm |
| 0.60 V | 1.07 kOhm | 0.66 kOhm | 0.58 kOhm |
| 0.65 V | 1.42 kOhm | 0.73 kOhm | 0.61 kOhm |
| 0.70 V | 2.11 kOhm | 0.81 kOhm | 0.63 kOhm |
| 0.75 V | 3.85 kOhm | 0.92 kOhm | 0.66 kOhm |
| 0.80 V | 9.64 kOhm | 1.08 kOhm | 0.68 kOhm |
| 0.85 V | 33.9 kOhm | 1.30 kOhm | 0.70 kOhm |
| 0.90 V | 126.6 kOhm | 1.63 kOhm | 0.73 kOhm |
| 0.95 V | 158.0 kOhm | 2.10 kOhm | 0.75 kOhm |
| 1.00 V | 65.2 kOhm | 2.68 kOhm | 0.79 kOhm |
| 1.05 V | 24.6 kOhm | 3.09 kOhm | 0.82 kOhm |
| 1.10 V | 10.9 kOhm | 3.02 kOhm | 0.87 kOhm |
| 1.15 V | 6.02 kOhm | 2.63 kOhm | 0.92 kOhm |
| 1.20 V | 3.94 kOhm | 2.23 kOhm | 0.98 kOhm |
| 1.25 V | 2.90 kOhm | 1.92 kOhm | 1.03 kOhm |
| 1.30 V | 2.29 kOhm | 1.68 kOhm | 1.07 kOhm |
| Largest | 158.0 kOhm at 0.95 V | 3.09 kOhm at 1.05 V | 1.07 kOhm at 1.30 V |

Note that at ss_cold the gate's resistance rises more than a hundredfold around mid-rail. At 0.95 V the lvt NMOS has 0.67 V of gate drive and the PMOS 0.95 V, both raised in threshold by their body bias, which leaves each near its threshold when slow and cold. Every switch that passes a level near 0.9 V sees this resistance, for example the input pair, the output plates of the common-mode capacitors and the second integrator's sampling switches. The rows that hold those switches (sample, settle, cm and mod_dc) are met at the crossings above, and the sign-off judges them at ss_cold itself. Watch the sampling error first if the switches are made smaller or the phases shorter.

## Rerunning

Run the crossings with:

    make crossings

The target runs every crossing above in sequence, one `signoff sim` at a time with `--schematic -j 1`, and prints each run's rows as it goes. Each run writes build/crossings/NAME.log (figures, the verdict on each row and the time taken) and its run folder build/crossings/NAME/, where NAME is the bench and crossing, for example settle.ss_cold_rc_low or offset.ff_hot.30. The target ends with an error that lists every run that missed a row or failed. A missed stretch row is printed in the log but does not fail the run. At present the list holds mod_dc.ff_hot_rc_high, for the power row that binds only at tt, and sample.ss_cold_rc_low, for the level part that the schematic misses (Results).

The whole target took about 71 minutes on one core in its last full run, when settle took under 2 minutes a crossing. Settle now takes about 3 minutes (168 to 189 s in the runs of this version, four at a time on one machine), so expect about 80. The comparator bench takes 5 to 6 minutes a crossing, mod_dc about 3, each offset run about 8, and every other bench under 2.
