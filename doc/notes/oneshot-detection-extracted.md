# Short avalanches at ss_cold on the extracted pixel

## Symptom

The whole sign-off run on the drawn pixel gave an injected-against-photon match of 452.7% at ss_cold (2.31% at tt, 2.74% at ff_hot). The 16 injected pulses each removed 4.41 mV, but of the 16 avalanches that followed only three removed a step. The count bench's 128 avalanches at ss_cold all counted in the same run. Command: `bash .ci/run` on a clean clone of revision 5c6093b, and the inject deck of that run again with SPAD, VQB and the one-shot's nodes saved.

## Cause

An avalanche holds SPAD low only until its current falls below the latching current, and the quench PMOS then recharges it in about 10 ns. DET is below the detector's trip for about 3 ns of that. On the extracted pixel at ss_cold the detector output (hit) rose to 0.83 V in that time and fell back, short of the level at which the sharpener and the latch fire. An injected pulse holds SPAD at VSS for the whole INJ pulse, so it always fires. The schematic, with its wire estimates, met the row at ss_cold (0.16%), so the drawn hit and DET wiring took the margin.

## What was tried

A quench current of 7 uA instead of 10 uA (the VQB generator's mirror at W 14 instead of 20) kept DET low longer, and the inject row passed at ss_cold (0.24%). The count bench at ss_cold then missed 7 of 128 counts (INL 3.5%), so detection stays marginal either way, and the change was reverted.

## Fix

The detector PMOS (XMdet_p, W 4 um) now has L 0.2 um instead of 0.25 um. With the extracted wiring of the drawn pixel, the inject deck of that run at ss_cold, with hit, hit_b and busy saved, gave:

| Change | hit peak | avalanches counted of 16 |
|---|---|---|
| none (XMdet_p W 4, L 0.25) | 0.84 V | 3 |
| XMdet_p W 6, L 0.25 | 1.19 V | 16 |
| XMdet_p W 8, L 0.25 | 1.29 V | 16 |
| XMdet_p W 4, L 0.22 | 1.27 V | 16 |
| XMdet_p W 4, L 0.2 | 1.59 V | 16 |
| XMdet_p W 4, L 0.18 | 1.68 V | 16 |
| restorer L 2 instead of 1 | 1.09 V | 16 |

A wider detector or a longer restorer did not fit the input stage's well in the drawing, and the shorter detector takes less room. DET rests at VDD through the restorer, so only the off-state leakage of the detector counts in power-down. At ff_hot a W 4 um device with its gate on its source leaks 2.8 nA at L 0.18, 0.25 nA at L 0.2 and 9 pA at L 0.25 (DC operating point of the device alone), and the power bench at ff_hot gave 49.5 nA in power-down with L 0.18, against the limit of 50 nA, so L 0.2 was chosen. The middle source of the two fingers was lengthened to 0.36 um to keep the gate contacts 0.21 um apart.

With the drawing redone at L 0.2 (DRC clean, LVS match in `signoff run signoff/pixel.toml --only drc,lvs`):
- `signoff sim signoff/noatally.toml inject --corner ss_cold --samples 0` gave 0.25% (photon step 4.42 mV, injected 4.41 mV);
- `signoff sim signoff/noatally.toml power --corner ff_hot --samples 0` gave 42.3 nA in power-down.

These probes must run with the start-up file that signoff writes (ngbehavior=hsa). A plain ngspice run of the same deck without it counted every avalanche with the old device, which hid the miss.
