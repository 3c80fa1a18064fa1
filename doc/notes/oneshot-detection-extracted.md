# Short avalanches at ss_cold on the extracted pixel

## Symptom

The whole sign-off run on the drawn pixel gave an injected-against-photon match of 452.7% at ss_cold (2.31% at tt, 2.74% at ff_hot). The 16 injected pulses each removed 4.41 mV, but of the 16 avalanches that followed only three removed a step. The count bench's 128 avalanches at ss_cold all counted in the same run. Command: `bash .ci/run` on a clean clone of revision 5c6093b, and the inject deck of that run again with SPAD, VQB and the one-shot's nodes saved.

## Cause

An avalanche holds SPAD low only until its current falls below the latching current, and the quench PMOS then recharges it in about 10 ns. DET is below the detector's trip for about 3 ns of that. On the extracted pixel at ss_cold the detector output (hit) rose to 0.83 V in that time and fell back, short of the level at which the sharpener and the latch fire. An injected pulse holds SPAD at VSS for the whole INJ pulse, so it always fires. The schematic, with its wire estimates, met the row at ss_cold (0.16%), so the drawn hit and DET wiring took the margin.

## What was tried

A quench current of 7 uA instead of 10 uA (the VQB generator's mirror at W 14 instead of 20) kept DET low longer, and the inject row passed at ss_cold (0.24%). The count bench at ss_cold then missed 7 of 128 counts (INL 3.5%), so detection stays marginal either way, and the change was reverted.

## Fix, not yet made

The detector must reach the sharpener's trip well inside the shortest DET low time at ss_cold: a stronger detector PMOS or a lighter hit node in the drawing, checked with avalanches at the highest quench current that the latching margin allows. The inject_match row stays pending until then.
