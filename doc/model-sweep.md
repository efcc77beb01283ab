# Model sweeps

This file is written by model/sweep.py at the end of `make sweep`, which first runs the transistor overload deck at tt and then the model bench at every corner. The model's noise is an estimate from .noise and kT/C, drawn with seed 1 here. The capacitors take the MIM values of each corner.

The records below come from the runs in build/sweep (overload_tt 15.1 min, model_tt 2.5 min, model_ss_cold 1.8 min, model_ff_hot 3.1 min).

These runs failed: overload_tt. Their rows below say so, and `make sweep` failed.

## SNDR against input level

Each level is a 65536-cycle record of a tone in bin 41 (1.0 kHz), Hann-windowed, 8 kHz band. Parameters come from the model bench runs build/sweep/model_tt/spec/model/tt/model/params.txt, build/sweep/model_ss_cold/spec/model/ss_cold/model/params.txt, build/sweep/model_ff_hot/spec/model/ff_hot/model/params.txt.

| Level (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) |
|---|---|---|---|
| -80 | 7.7 | 5.8 | 5.8 |
| -75 | 12.9 | 12.0 | 11.0 |
| -70 | 16.7 | 16.4 | 16.2 |
| -65 | 18.9 | 20.8 | 19.9 |
| -60 | 23.8 | 25.1 | 22.9 |
| -55 | 30.4 | 31.1 | 28.9 |
| -50 | 34.4 | 34.7 | 34.2 |
| -45 | 37.9 | 37.6 | 37.6 |
| -40 | 45.1 | 45.3 | 44.7 |
| -35 | 50.6 | 51.1 | 49.0 |
| -30 | 55.8 | 55.3 | 54.5 |
| -25 | 60.2 | 60.8 | 59.4 |
| -20 | 65.8 | 65.3 | 65.1 |
| -15 | 70.6 | 65.9 | 69.9 |
| -10 | 75.2 | 66.9 | 74.3 |
| -6 | 77.9 | 68.8 | 78.3 |
| -3 | 80.1 | 72.8 | 79.2 |
| -2 | 79.0 | 72.7 | 78.3 |
| -1 | 74.3 | 69.7 | 74.3 |
| 0 | 46.9 | 47.7 | 47.6 |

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
| +0.0 | 0.5000 | 0.5000 |
| +0.1 | 0.5508 | 0.5500 |
| +0.2 | 0.6016 | 0.6000 |
| +0.3 | 0.6484 | 0.6500 |
| +0.4 | 0.6992 | 0.7000 |
| +0.5 | 0.7500 | 0.7500 |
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
| model, tt | -0.641 to +0.605 | -0.460 to +0.404 | 2.202, 2.124 | 26 |
| model, ss_cold | -0.641 to +0.619 | -0.459 to +0.436 | 1.792, 1.759 | 28 |
| model, ff_hot | -0.628 to +0.599 | -0.438 to +0.394 | 2.152, 2.010 | 23 |
| transistors, tt (build/sweep/overload_tt/spec/overload/tt) | -0.641 to +0.605 | -0.460 to +0.404 | no record | failed, the run wrote no states |

States are differential, in units of the 0.8 V reference, read each cycle a quarter period after the rising clock edge on transistors and at the rising edge in the model. The transistor run is crossings/prindel_crossings.toml's overload bench (benches/overload.sp), first integrator and amplifiers extracted, noiseless.
