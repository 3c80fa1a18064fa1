# Column headroom at ss_cold

## Symptom

At ss_cold the count bench put COL's lowest level, at the 128th count, at 0.362 V. That is only 12 mV above the 0.35 V to which the column source is specified to stay saturated, against the 50 mV margin that the column_headroom row asks for. INL was still 0.28%, so the column source had not yet left saturation, but with no margin for mismatch or extraction.

## Cause

The step is largest at ss_cold (4.6 mV at the storage node, 586 mV over 128 counts), so STORE ends near 1.04 V. Msf's source sits near 0.4 V, and with its body on VSS the body effect raises its threshold by about 80 mV. Msf and Msel together then drop 0.675 V.

## Fix

Msf and Msel now sit in an isolated p-well over deep n-well, tied to the follower's source node. The lowest COL level at ss_cold rose to 0.416 V (66 mV of margin), and the follower gain rose from 0.88 to 0.98. The p-well to deep n-well junction (about 24 fF, estimated from a 48 um2 well) hangs on the source node, not on STORE, so it costs no droop. The deep n-well is tied to VDD.
