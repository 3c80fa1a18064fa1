# Storage node kicked by the select edge

## Symptom

In the power bench, where the pixel is selected only for the 2 us readout of each 20 us frame, STORE stepped down by 13 to 15 mV when SEL rose, and the first counts after each readout came out 10 to 20% small, growing back to the full step over about 10 us.

## Cause

While SEL is low the follower's source node has no load, so Msf charges it up to about STORE less a threshold. When SEL rises, the column pulls that node down by several hundred millivolts, and Msf's gate-source capacitance carries part of that swing onto STORE. After SEL falls, Msf recharges the node slowly in weak inversion and carries STORE back up through the same capacitance, which shows as smaller steps.

## Fix

None in the circuit for now. The charge on STORE is unchanged, so the readout procedure reads COL, pulses RST_N, and reads COL again within one select window. The kick is common to the signal sample and to a level read before the select edge, but the reset inside the window removes it from the second sample, so the difference carries it as an offset of about 1.1 to 1.4 counts (see Readout offset from the select kick), which the tester's per-pixel offset takes out. The power bench's counting_in_pd row measures the mean step across the whole frame, recovery included.
