# One-shot missed avalanches at ss_cold

## Symptom
In the rearm bench at ss_cold (schematic), an avalanche produced no PULSE. DET fell to 0.49 V, but the detector output rose only to 0.65 V within the 2 ns that SPAD stays low, and the next stage never switched.

## Cause
The detector PMOS sees at most VDD - (VQ - 1.2 V), which is 1.2 V at ss_cold, against a threshold near 1 V at -40 C. With W 2 um it gave a few microamperes, and the detector output also carried the restorer's gate (L 1 um) and a balanced sharpener. As SPAD recharged, DET rose and the drive fell away before the output reached the sharpener's trip.

## Fix
- The detector PMOS was widened to W 4 um (L 0.25 um, which still leaks only tens of picoamperes at ff_hot), with the 5 V NMOS doubled to keep the trip.
- The restorer's gate moved from the detector output to busy, which has the same sense a few gate delays later, so the slow node carries only the sharpener.
- The sharpener has a strong NMOS and a weak PMOS, so it switches when the detector output reaches about 0.6 V.

After the change the pulse starts 2.2 ns after the trigger at ss_cold and 1.1 ns at tt, and the rearm bench gives one pulse at every corner.
