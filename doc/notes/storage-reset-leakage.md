# Reset PMOS leaked into STORE at ff_hot

## Symptom

With Mrst a pfet_g5v0d10v5 at W=0.42 L=0.5, STORE held at full scale (0.55 V below VDD) rose by 3.5 mV in 100 us at ff_hot. The net current into STORE was 6 pA, against an 8 pA budget for the whole node.

## Cause

At L=0.5, the thick-oxide PMOS with its gate at VDD still conducts 8.2 pA of subthreshold current at 105 C and the fast corner once it has 0.55 V across it. At the reset level there is no voltage across it and it draws nothing, so the leakage onto STORE changed sign over the range.

## Fix

Mrst is now L=1, and its current at full scale drops to 0.9 pA. Of that, 0.55 pA is the simulator's default gmin of 1e-12 S across its drain junction, and 0.35 pA is real leakage. The release charge grows a little. STORE settles 3.1 mV above VDD after reset at tt and 4.7 mV above at ff_hot. The droop over 100 us at ff_hot is now 1.4 mV at the reset level and 0.6 mV at full scale with the default gmin, and 0.3 mV and 0.1 mV with gmin at 1e-15 S. Most of what remains at the default setting is gmin across the junctions that face STORE.
