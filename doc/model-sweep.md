# Model sweeps

This file is written by model/sweep.py at the end of `make sweep`, which first runs the transistor overload deck at tt and then the model bench at every corner. The model's noise is an estimate from .noise and kT/C, drawn with seed 1 here. The capacitors take the MIM values of each corner.

The records below come from the runs in build/sweep (overload_tt 3.6 min, model_tt 5.1 min, model_ss_cold 4.3 min, model_ff_hot 4.0 min).

## SNDR against input level

Each level is a 65536-cycle record of a tone in bin 41 (1.0 kHz), Hann-windowed, 8 kHz band. Parameters come from the model bench runs build/sweep/model_tt/spec/model/tt/model/params.txt, build/sweep/model_ss_cold/spec/model/ss_cold/model/params.txt, build/sweep/model_ff_hot/spec/model/ff_hot/model/params.txt.

| Level (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) |
|---|---|---|---|
| -80 | 6.8 | 6.9 | 5.0 |
| -75 | 9.8 | 10.8 | 10.2 |
| -70 | 14.5 | 16.1 | 14.8 |
| -65 | 20.1 | 21.0 | 19.6 |
| -60 | 24.5 | 25.5 | 24.5 |
| -55 | 29.7 | 30.1 | 28.8 |
| -50 | 33.7 | 35.4 | 33.2 |
| -45 | 38.8 | 37.0 | 37.6 |
| -40 | 44.5 | 45.2 | 44.3 |
| -35 | 49.2 | 50.4 | 48.6 |
| -30 | 55.2 | 56.3 | 55.2 |
| -25 | 60.3 | 61.0 | 59.8 |
| -20 | 66.0 | 65.5 | 65.3 |
| -15 | 70.7 | 70.6 | 69.4 |
| -10 | 75.4 | 75.5 | 74.6 |
| -6 | 77.5 | 77.5 | 77.9 |
| -3 | 78.9 | 79.8 | 78.8 |
| -2 | 79.7 | 79.3 | 79.0 |
| -1 | 74.7 | 74.3 | 74.6 |
| 0 | 47.3 | 47.8 | 47.9 |

## Density against DC input

Density over 256 cycles from cycle 32, at tt:

| u | density | (1 + u)/2 |
|---|---|---|
| -1.0 | 0.0000 | 0.0000 |
| -0.9 | 0.0547 | 0.0500 |
| -0.8 | 0.1016 | 0.1000 |
| -0.7 | 0.1523 | 0.1500 |
| -0.6 | 0.2031 | 0.2000 |
| -0.5 | 0.2500 | 0.2500 |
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
| +0.6 | 0.7969 | 0.8000 |
| +0.7 | 0.8477 | 0.8500 |
| +0.8 | 0.8984 | 0.9000 |
| +0.9 | 0.9453 | 0.9500 |
| +1.0 | 1.0000 | 1.0000 |

## Overload recovery

The record runs 300 cycles from reset with a -6 dBFS tone of 100 cycles a period (16 kHz). In cycles 121 to 184 the input is held at +1.5 of full scale instead. The model clips each state where the first of its amplifier's outputs stops (amp_dc, with the input 0.3 V either side of the trip point), and keeps the gain of 1 between where the gain falls to 1 and that rail.

The recovery is the count of cycles from cycle 185, the first after the burst, to the first cycle from which both y1 and y2 stay inside their envelope to the end of the record. The envelope is the lowest and highest value that each state takes in the same corner's model over a 4000-cycle record of the same tone without the burst, from cycle 21. The transistor run is judged against the tt model's envelope.

| Run | y1 envelope | y2 envelope | Largest y1 and y2 after the burst's start | Recovery (cycles) |
|---|---|---|---|---|
| model, tt | -0.613 to +0.631 | -0.425 to +0.417 | 2.179, 2.124 | 32 |
| model, ss_cold | -0.638 to +0.628 | -0.454 to +0.436 | 1.786, 1.759 | 40 |
| model, ff_hot | -0.622 to +0.584 | -0.418 to +0.395 | 2.111, 2.010 | 31 |
| transistors, tt (build/sweep/overload_tt/spec/overload/tt/states.txt) | -0.613 to +0.631 | -0.425 to +0.417 | 2.186, 2.171 | 35 |

States are differential, in units of the 0.8 V reference, read each cycle a quarter period after the rising clock edge on transistors and at the rising edge in the model. The transistor run is crossings/prindel_crossings.toml's overload bench (benches/overload.sp), first integrator and amplifiers extracted, noiseless.
