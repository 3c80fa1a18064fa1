# Packet depended on the STORE level through the cascode

## Symptom

With the steering cascodes at W=0.42 L=0.5, the packet near full scale (STORE 0.55 V below VDD) was 1.5% smaller than near the reset level at tt. The limit is 1%.

## Cause

TAIL is set by the conducting cascode at about 100 nA. The thick-oxide NMOS at L=0.5 has strong drain-induced barrier lowering, and TAIL moved by about 30 mV per volt of drain voltage. While the STORE-side cascode conducts, its drain sits at STORE, while the VDD-side one sits at VDD. TAIL therefore steps down by a few millivolts at the start of each pulse near full scale and back up at the end. The capacitance on TAIL is about 3.7 fF at tt, of which 2 fF is the gate-drain capacitance of Mdis, because at 100 nA Mdis runs in moderate inversion only about 0.1 V above its saturation voltage. The step of TAIL times this capacitance is taken from the packet.

## Fix

Both cascodes are now L=1.5, which brings the TAIL shift down to about 2 mV over the STORE range. The packet mismatch between the two levels is 0.7% at tt and 0.4% at ff_hot. The longer cascode needs more gate voltage, so TAIL sits at 0.28 V at tt with VCAS at 1.2 V. At ss_cold and VCAS 1.2 V, TAIL falls to 0.185 V. Mdis then loses about 7% of its current and gains gate-drain capacitance, and the mismatch rises to 1.3%, with a zero-width charge of 88 aC. With VCAS at 1.3 V at ss_cold, the mismatch is 0.8% and the zero-width charge is 27 aC. VCAS must therefore follow the threshold of the thick-oxide cascode and sit about 0.3 V above its Vgs at 100 nA, which is about 1.2 V at tt, 1.3 V at ss_cold and 1.1 V at ff_hot.
