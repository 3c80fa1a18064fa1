# Step read off by the simulator's time step

## Symptom

The packet bench's step at tt read 3.64 mV with a 1 ns largest time step, 3.92 mV at 0.2 ns, 3.80 mV at 50 ps and 3.83 mV at 20 ps and 10 ps. The first step after reset also read 9% off the others at 1 ns.

## Cause

With the default relative tolerance, the solver's truncation control lets the charge steered during the 8 ns pulse, and the edges of the pulse, land at different points from one event to the next.

## Fix

The configuration sets reltol to 1e-4 for every simulation. The step then reads 3.831 mV at a 1 ns largest step and 3.833 mV at 0.2 ns, within 0.2% of the 20 ps result, and the benches keep a 1 ns largest step. The hold bench needs a 1 ns step through its 128 events as well; with 20 ns its full-scale level was 243 mV instead of 448 mV.

The power bench first ran with a 10 ns largest step over its 58 us, and the solver stepped clean over three of the 200 ps trigger pulses, so three events were never fired and the frame current read low. It now keeps the same 1 ns largest step as the other benches.
