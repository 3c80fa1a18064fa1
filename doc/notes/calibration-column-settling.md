# Column settling before a calibration reading

## Symptom

The first calibration run of a 4 by 4 model array rejected every pixel: COL read 42 to 51 mV higher after a burst of 32 injected pulses than before it. The level before each burst was 0.930 V, against 1.096 V once settled. Command: `python3 sweeps/calibration_array.py --rows 4 --columns 4` on the real-number model, with COL read 100 ns after SEL rose and 100 ns after the last pulse.

## Cause

When SEL rises the column starts from the column source's compliance floor and settles with a time constant of about 67 ns in the model. After 100 ns it was still 165 mV short, and it went on rising through the burst, which hid the burst's drop.

## Fix

The tester waits 1 us after SEL rises and 1 us after the last pulse before it reads COL, which is 15 time constants of the model's column. The wrong-way check in the calibration rejects a pixel read too early, so the mistake cannot pass unseen.
