# Model sweeps

This file is written by model/sweep.py at the end of `make sweep`, which first runs the transistor overload deck at tt and then the model bench at every corner. The model's noise is an estimate from .noise and kT/C, drawn with seed 1 here. The capacitors take the MIM values of each corner.

The records below come from the runs in build/sweep (overload_tt 2.3 min, model_tt 2.0 min, model_ss_cold 1.7 min, model_ff_hot 1.7 min).

## SNDR against input level

Each level is a 65536-cycle record of a tone in bin 41 (1.0 kHz), Hann-windowed, 8 kHz band. Parameters come from the model bench runs build/sweep/model_tt/spec/model/tt/model/params.txt, build/sweep/model_ss_cold/spec/model/ss_cold/model/params.txt, build/sweep/model_ff_hot/spec/model/ff_hot/model/params.txt.

| Level (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) |
|---|---|---|---|
| -80 | 6.0 | 6.2 | 5.3 |
| -75 | 9.8 | 10.4 | 10.0 |
| -70 | 15.8 | 16.7 | 14.7 |
| -65 | 20.2 | 20.7 | 19.7 |
| -60 | 24.5 | 25.9 | 23.0 |
| -55 | 30.3 | 30.3 | 29.7 |
| -50 | 34.5 | 35.0 | 33.1 |
| -45 | 37.1 | 39.1 | 37.4 |
| -40 | 45.3 | 45.6 | 44.1 |
| -35 | 49.9 | 49.8 | 49.0 |
| -30 | 55.9 | 56.1 | 53.8 |
| -25 | 60.3 | 60.8 | 59.3 |
| -20 | 66.1 | 65.8 | 64.7 |
| -15 | 70.7 | 71.4 | 70.0 |
| -10 | 75.3 | 75.0 | 74.0 |
| -6 | 78.2 | 78.6 | 77.3 |
| -3 | 79.1 | 79.6 | 79.0 |
| -2 | 79.5 | 77.7 | 78.2 |
| -1 | 74.8 | 72.3 | 74.8 |
| 0 | 47.0 | 47.6 | 47.6 |

## Density against DC input

Density over 256 cycles from cycle 32, at tt:

| u | density | (1 + u)/2 |
|---|---|---|
| -1.0 | 0.0000 | 0.0000 |
| -0.9 | 0.0547 | 0.0500 |
| -0.8 | 0.1016 | 0.1000 |
| -0.7 | 0.1523 | 0.1500 |
| -0.6 | 0.1992 | 0.2000 |
| -0.5 | 0.2539 | 0.2500 |
| -0.4 | 0.3008 | 0.3000 |
| -0.3 | 0.3516 | 0.3500 |
| -0.2 | 0.3984 | 0.4000 |
| -0.1 | 0.4492 | 0.4500 |
| +0.0 | 0.4961 | 0.5000 |
| +0.1 | 0.5508 | 0.5500 |
| +0.2 | 0.6016 | 0.6000 |
| +0.3 | 0.6484 | 0.6500 |
| +0.4 | 0.6992 | 0.7000 |
| +0.5 | 0.7461 | 0.7500 |
| +0.6 | 0.8008 | 0.8000 |
| +0.7 | 0.8477 | 0.8500 |
| +0.8 | 0.8984 | 0.9000 |
| +0.9 | 0.9453 | 0.9500 |
| +1.0 | 1.0000 | 1.0000 |

## Overload recovery

The record runs 300 cycles from reset with a -6 dBFS tone of 100 cycles a period (16 kHz). In cycles 121 to 184 the input is held at +1.5 of full scale instead. The model clips each state where the first of its amplifier's outputs stops (amp_dc, with the input 0.3 V either side of the trip point), and keeps the gain of 1 between where the gain falls to 1 and that rail.

The recovery is the count of cycles from cycle 185, the first after the burst, to the first cycle from which both y1 and y2 stay inside their envelope to the end of the record. The envelope is the lowest and highest value that each state takes in the same corner's model over a 4000-cycle record of the same tone without the burst, from cycle 21. The transistor run is judged against the tt model's envelope.

| Run | y1 envelope | y2 envelope | Largest y1 and y2 after the burst's start | Recovery (cycles) |
|---|---|---|---|---|
| model, tt | -0.630 to +0.633 | -0.431 to +0.446 | 2.202, 2.124 | 50 |
| model, ss_cold | -0.636 to +0.616 | -0.448 to +0.422 | 1.792, 1.759 | 28 |
| model, ff_hot | -0.623 to +0.638 | -0.424 to +0.458 | 2.152, 2.010 | 23 |
| transistors, tt (build/sweep/overload_tt/spec/overload/tt/states.txt) | -0.630 to +0.633 | -0.431 to +0.446 | 2.201, 2.171 | 35 |

States are differential, in units of the 0.8 V reference, read each cycle a quarter period after the rising clock edge on transistors and at the rising edge in the model. The transistor run is crossings/prindel_crossings.toml's overload bench (benches/overload.sp), first integrator and amplifiers extracted, noiseless.
