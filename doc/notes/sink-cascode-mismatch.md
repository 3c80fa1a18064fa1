# Step spread from the steering cascodes

## Symptom

The packet bench's 30 fixed-seed mismatch samples at tt gave a step spread of 4.4% (sigma over mean), against the 4% limit, while the spread budget expected about 1.9%.

## Cause

Runs with mismatch switched off in all devices but one group showed the two steering cascodes as the main term (3.8% on their own), ahead of Mdis (1.0%), the gate drivers (0.8%) and the one-shot (0.8%). TAIL sits at VCAS less the Vgs of whichever cascode conducts, so a threshold difference between the STORE-side and VDD-side cascodes moves TAIL at the start and end of every pulse. The charge that moves TAIL, about 2 fF times the difference, passes through STORE at the start of the pulse and through VDD at its end, so it adds to or takes from every packet. At W 0.42 L 1.5 the kit's mismatch for nfet_g5v0d10v5, with its narrow-width and short-length factors, is about 25 mV for each device.

## Fix

The cascodes grew to W 0.84 L 3 (2.5 um2, with smaller width and length factors), and the bias generator's VCAS replicas follow. The spread fell to between 2.6% and 3.4% over the runs made while the generator changed (30 samples each). Larger cascodes help little more, because the gate capacitance that they add to TAIL grows with area while the mismatch falls only with its square root, and they draw more charge from VCAS on every event.
