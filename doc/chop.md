# Chopped first integrator

The first integrator's offset is the trip-point mismatch of the main inverters A and B against the biasing inverter C. A chopper pair can exchange A and B between the two sides every 8 cycles, so that the offset becomes a square wave at fs/16 (100 kHz), outside the 8 kHz band. The input chopper connects the summing nodes (xp, xn) to the gates of A and B straight or crossed, and the output chopper connects their drains to the outputs (yp, yn) the same way. Cs1, Cf1 and the common-mode capacitors stay on their sides.

An inverter that changes sides brings the charge on its gate-drain coupling and on its gate from the other side, so y1 loses a share of itself at every transition. The loop does not shape that loss, and it folds y1's quantization noise into the band. The chopped mode is built only once the loss is at most 0.1 % of y1 at every corner on the extracted amplifier. It is not met yet (below), so prindel_core has no chopped mode. The attempts below were simulated around the amplifier's former 100/2 and 37.5/2 inverters, before they went to L = 1.5 for settling (doc/design-notes.md, Settling from the operating state, slow and cold), and were not repeated on the present amplifier, whose wider inverters carry a third more overlap.

## Blocks

| Block | File | Contents |
|---|---|---|
| prindel_chop | spice/prindel_chop.spice | input chopper (one lvt nfet a switch, W 4), output chopper (one transmission gate of 5 units a switch, nfet 10, pfet 20), neutralisers from each main inverter's gate to the other main inverter's drain |
| prindel_chopclk | spice/prindel_chopclk.spice | divider by 16 from four static master-slave stages clocked by phi2b, the chop input and the divider retimed to phi2b, break-before-make drivers for both choppers |

The chop state changes only at a phi2 fall, so a transition lies in the non-overlap gap, when int1 is neither integrating nor sampled. After rst the first transition follows the phi2 of cycle 2, and then one every 8 cycles. With the chop input low the choppers stay straight. The neutralisers of the present version are the third attempt below: a 22.5 fF MIM capacitor and devices at 0.51 of the inverters' overlap.

Both choppers switch together. The straight switches open 0.31 to 0.61 ns after phi2 falls, the crossed ones close 0.48 to 0.94 ns after it, and 5.9 to 6.4 ns remain before phi1e rises (chop_step, all three corners).

## Loss budget from the model

The model (model/prindel_model.sv) takes a chop period in cycles (`chop_period`, 0 for none) and a loss a transition (`chop_loss`, a share of y1) from its parameter file. At each transition, after the integration of phi2, y1 keeps (1 - chop_loss) of itself, and the offset parameter changes sign with the chop state. `make chop-sqnr` runs model/chop_sweep.py, which runs the ideal loop (noise off, every other parameter ideal) over 65536 cycles with the model bench's tone (bin 41, -6 dBFS) and writes build/chop_sweep/sqnr.md. The table is from that run.

| Chop period (cycles) | Loss a transition (%) | SQNR (dB) |
|---|---|---|
| none | - | 80.0 |
| 16 | 0 | 80.0 |
| 16 | 0.05 | 79.7 |
| 16 | 0.1 | 78.1 |
| 16 | 0.3 | 71.9 |
| 16 | 0.7 | 64.6 |

A loss of 0.1 % costs about 2 dB, and the cost grows quickly beyond it.

## The chop_step bench

benches/chop_step.sp holds four copies of the first integrator built around the extracted prindel_amp1 with prindel_chop and prindel_chopclk: Cs1, Cf1 and the four Ccm capacitors from unit MIM capacitors as in prindel_int1, its switches, the DAC, the references through 200 Ohm, and phases from kit buffers. In cycle 1 each copy steps y1 by about +0.29 V or -0.29 V, in cycle 2 it integrates u = v (no step), and the transition follows the phi2 of cycle 2. Two copies chop and two are held straight by their chop input. y1 is read 10 ns before phi2 falls and 10 ns before phi1e falls in cycle 3.

benches/chop_step_post.py takes each chopping copy's change across the transition less its held copy's change over the same interval, which removes whatever the gap does without a transition. The part that follows y1 is the slope of that change between the two polarities, so the offset's change of sign and the switches' own charge, which are the same at both polarities, drop out. It prints the loss as `chop_loss_pct` (positive for a loss) and the remaining common part as `chop_common_mv`.

You run it at one corner with

    signoff sim crossings/prindel_crossings.toml chop_step --corner tt -j 1 --out build/chop/tt

or at tt, ss_cold and ff_hot with `make chop-step` (logs in build/chop). A run takes about 3 minutes a corner on one core. The bench lives in the configuration outside CI, because it guards a mode that is not built.

## Results

| Attempt | Neutraliser (each side) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| none (diagnostic) | none | 3.11 % | 2.92 % | 3.36 % |
| 1 | devices equal to the overlap (pfet 50/0.15, lvt nfet 18.75/0.15) | 1.47 % | 1.56 % | 1.15 % |
| 2 | devices 1.75 times the overlap | 0.20 % | 0.51 % | -0.57 % |
| 3 | 22.5 fF MIM and devices at 0.51 of the overlap | 0.112 % | -0.008 % | 0.171 % |

Every figure is from chop_step on the extracted amplifier with the rest of the integrator on its schematic. The diagnostic row comes from a copy of each attempt 1 run deck with the neutralisers removed. doc/design-notes.md gives the commit of each attempt.

The loss of the plain amplifier has two parts. The overlap term comes from 30 fF between each main inverter's gate and drain in the extracted amplifier, 17.5 fF of device overlap and 12.5 fF of wiring, and is about 2.5 % at tt. The gate term, 2·Cg/(A·Cf1), is about 0.6 % at tt and ss_cold. It was measured by adding 1 pF to each gate (0.46 %/pF at tt, 0.61 %/pF at ss_cold) with 1.35 and 1.05 pF of amplifier input capacitance. A neutraliser equal to the device overlap leaves the wiring and the gate term, which is why attempt 1 misses by more than ten times. Devices alone cannot take both, because their coupling changes by 61 % from ss_cold to ff_hot against 15 % for the loss. The MIM share of attempt 3 tracks Cf1, and it comes within 0.2 % at every corner.

The best figure is 0.171 % at ff_hot (attempt 3, with 0.112 % at tt and -0.008 % at ss_cold), against the 0.1 % budget. In the model, 0.171 % lies between the 0.1 % and 0.3 % rows, several dB below the unchopped loop. The chopped mode therefore stays unbuilt, and the offset is left to the planned calibration. The integrator's settling, phase margin and residual offset with the choppers in place have not been simulated, because the loss decides first whether the mode is built.
