# SPAD bench model held in a partly latched state

## Symptom

The packet bench's 30 fixed-seed mismatch samples at tt gave a step spread of 9.58% against the 4% limit. Sample 13 alone caused it: its mean step was 2.06 mV, because the avalanches at 600 ns and 800 ns gave no pulse at all. Without that sample the spread is near 3%.

    signoff sim signoff/noatally.toml packet --corner tt --samples 30 -j 2

## Cause

After the avalanche at 500 ns the cathode stayed at 0.630 V, 30 mV above breakdown, until the next trigger. At 550 ns the model's state was 0.565 and its current variable 30.2 uA, so the avalanche current (state times current) was 17 uA, which is the quench current of Mq plus the restorer's current through the clamp. The hold term compared the current variable, not the current that flows, with the 30 uA latching current. A partly set state could then balance the quench current with the current variable held at the latching current, which is a stable point of the model and not of a SPAD. The mismatch of sample 13 put the release on that point, and the detector saw DET held low with no new edge. The figures come from the sample's own deck, run again with probes and the same start-up file.

## Fix

The hold term of benches/spad.spice now compares state times current with the latching current. With a quench current below the latching current the only stable state is released, and a quench current above it still latches. In every ordinary release the state is near 1, so the two forms agree there.

| Run | Before | After |
|---|---|---|
| Step spread, 30 samples at tt | 9.58% | 3.25% |
| Step at tt | 4.004 mV | 3.999 mV |
| Column headroom at ss_cold | 9.6 mV | 12.2 mV |

All three figures use the one-shot as it was before the change of its delay threshold.

## Note

The release is now as quick as the quench current allows, so DET spends less time below the detector trip. With VQ at 1.8 V and VDD at 1.62 V the detector no longer fires at all (packet step 0.0008 mV, and the rearm bench finds no pulse), with either delay threshold.

    signoff sim signoff/noatally.toml packet rearm --corner tt --samples 0 --at vdd=1.62

That supply pair is outside the pin table, which asks for VQ equal to VDD, and with VQ at 1.62 V the step is 3.61 mV. It shows that the detector's margin depends on VQ tracking VDD closely, which the customer's supplies must respect until the detector is checked for a VQ above VDD.
