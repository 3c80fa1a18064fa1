# Column headroom at ss_cold

## Symptom

At ss_cold the count bench puts COL's lowest level, at the 128th count, at 0.362 V. That is only 10 to 12 mV above the 0.35 V to which the column source is specified to stay saturated, against the 50 mV margin that the column_headroom row asks for. INL there is 0.28%, so the column source has not yet left saturation, but there is no margin for mismatch or extraction.

## Cause

The step is largest at ss_cold (4.6 mV at the storage node, 586 mV over 128 counts), so STORE ends near 1.04 V. Msf's source sits near 0.4 V, and with its body on VSS the body effect raises its threshold by about 80 mV. Msf and Msel together drop about 0.675 V.

## Attempt

Msf and Msel were put in an isolated p-well over deep n-well, tied to the follower's source node. COL's lowest level at ss_cold rose to 0.416 V (66 mV of margin). Two faults followed.

- With Msel in the same well, an unselected pixel's well sits near STORE less a threshold while COL is driven lower by the selected pixel, which forward-biases Msel's source junction and lets every unselected pixel pull on the column.
- With Msel back on VSS, the higher reset level on COL left Msel with too little gate drive near reset. It saturated and pinned COL for the first counts, as in review finding 9 (INL 7.4% and 118 counted at ss_cold, and 12.7% at ff_hot).

The change was reverted, and the row stays pending. Candidates for the next attempt are Msel in a separate well tied to COL, which adds each pixel's well capacitance to the column, and a flatter step over corners, which would shorten the range at ss_cold.
