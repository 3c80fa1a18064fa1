# Column still settling when the count is sampled

## Symptom

The first model bench at tt fitted the follower from a DC sweep of the extracted pixel and took the model's COL as that transfer of STORE. In the transistor count, every level from the second event on lay 1.2 to 1.8 mV above the DC transfer of the same STORE level (1.8 mV after 128 counts), while the level before the first event agreed within 0.02 mV.

## Cause

COL settles after each event with a time constant of 63 to 73 ns over the three corners, and the step at STORE lands 18 to 28 ns after the trigger, at the end of the packet pulse. We have not split the time constant into its parts. A count sampled 98 ns after each event therefore reads COL with about 1.7 mV of its last step still to come. The shift grows by only 0.6 mV over the whole count, so the count bench's INL and step figures should barely feel it, but an absolute level read at that time is off by it.

## Fix

None in the circuit, since a frame is read out long after its last event. The model carries the step delay and the column's time constant, both fitted from the block runs, and the model row compares COL one microsecond after the 128th event, when it has settled. The bench also prints the difference at the count's 98 ns sample (sampled_error_mv), which stayed within 0.35 mV at the three corners.

The follower's gain also falls from 0.882 at mid-range to 0.836 within 50 mV of the reset level, where the select switch nears saturation. A quadratic transfer missed the reset level by 1.6 mV, so the model's transfer has a cubic term too.
