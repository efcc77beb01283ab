# Model check on the sine record

This file is written by model/model_check.py at the end of `make model-check`. Do not edit it by hand.

The check restarts the model every cycle from the transistors' y1 and y2, gives it the transistors' decision, and turns its noise off. The record is that of mod_sine: a -6 dBFS tone in bin 3 (2343.75 Hz) at 45 degrees, 64 settling and 2048 counted cycles, on the same fixture, with the first integrator and both amplifiers extracted and the rest schematic (benches/model_check.sp in crossings/prindel_crossings.toml). The model's parameters come from the model bench at the same corner. The step error is the model's next y1 less the transistors', divided by a1, which refers it to the input. It is windowed like the bitstream (periodic Hann), and its power in the SNDR's noise bins (bins 2 to 10 without the tone's three) must lie at least 6 dB below the transistors' in-band noise and distortion in the same bins.

| Corner | Margin (dB) | Step error in band (dBFS) | Transistors' noise and distortion (dBFS) | SNDR, transistors (dB) | SNDR, model, noise off (dB) | SNDR, ideal loop (dB) | Result |
|---|---|---|---|---|---|---|---|
| ss_cold | 14.3 | -98.2 | -83.8 | 77.8 | 84.2 | 78.8 | met |
| ff_hot | 22.7 | -108.1 | -85.4 | 79.4 | 75.1 | 78.8 | met |

The transistors' SNDR is that of the record's own bitstream (the transistor run below). The model's is its own closed loop on the same record and tone with the same corner's parameters, and the ideal loop's is the difference equation's with the same tone and settling, as mod_sine's post script computes it. One 2048-cycle SNDR spreads by about 2.6 dB (1 sigma), so these three figures are shown beside the margin and do not judge the model.

## Runs

| Corner | Transistor run | Model parameters | a1 |
|---|---|---|---|
| ss_cold | build/model-check/transistors/spec/model_check/ss_cold | build/model-check/model_ss_cold/spec/model/ss_cold/model/params.txt | 0.24561 |
| ff_hot | build/model-check/transistors/spec/model_check/ff_hot | build/model-check/model_ff_hot/spec/model/ff_hot/model/params.txt | 0.24354 |

Run times of the last `make model-check`: model_ss_cold 4.3 min, model_ff_hot 3.7 min, transistors 23.2 min.

## Terms

The margin is computed again with one of the first integrator's tables set to zero, so that you can see which term the result rests on.

| Corner | Margin (dB) | Sampling table set to zero (dB) | Settling table set to zero (dB) | Step error's tone bins (dBFS) | DC bins (dBFS) |
|---|---|---|---|---|---|
| ss_cold | 14.3 | 11.6 | 14.6 | -69.2 | -88.2 |
| ff_hot | 22.7 | 23.6 | 22.7 | -72.0 | -102.1 |

The tone's and DC bins are left out of the margin, because a gain or offset difference between model and transistors moves only those bins and no SNDR figure counts them.

## Reading the states

Each state is read 306.25 ns after the rising clock edge, in phi1 with phi2e low and at most 20 ns before phi1e falls, and the check fails unless every read instant of the record lies so against the run's own phi1e and phi2e. Cs2 takes y1 when phi1e falls, so y1 there is the state that the second integrator samples and that the next integration starts from. The comparator decides on y2 at the rising edge of phi1, while the second integrator holds, and y2 is read later in the same phase. The table compares these reads with the agree bench's instant, a quarter period after the rising edge, and y2 with its value 1 ns before phi1e rises, just ahead of the decision.

| Corner | Read ahead of phi1e's fall (ns) | y1 at 0.25 T less y1 at the read, RMS (% of reference) | Margin with states read at 0.25 T (dB) | y2 before phi1e rises less y2 at the read, RMS (% of reference) | y1 step RMS (% of reference) | y2 step RMS (% of reference) |
|---|---|---|---|---|---|---|
| ss_cold | 7.7 to 7.9 | 0.0202 | 14.2 | 0.3738 | 0.0418 | 0.7989 |
| ff_hot | 7.1 to 7.3 | 0.0026 | 22.7 | 0.0108 | 0.0291 | 0.7056 |
