# Standby switch and the array's release charge

## Symptom

A static switch at Mdis's source, driven by a new pixel input STBY_N, stopped the sink in standby while VDIS stayed biased. The powerdown row was met (1.8 nA at ff_hot). With the whole array released at once, the wake bench at tt gave a first step of 0.00 mV for an avalanche 1 us after release, and VDIS was 238 mV low from 2 ns to the end of the run.

Command: `signoff sim signoff/noatally.toml wake --corner tt --samples 0`, with the bias generator's column line carrying the column's other 255 pixels and the row's other 65280 pixels as lumped copies of their Mdis and switch.

## Cause

Each Mdis is 12 um2 of gate at an overdrive near 0.2 V. Its channel holds about 15 fC in saturation and almost nothing once its source floats. At release every channel in the array re-forms from the VDIS line, about 1 nC in all, against about 100 pF of bus decoupling and the gates themselves. The generator's diode replicas deliver 1 uA, so the line recovers with a time constant of hundreds of microseconds. Any switch that stops Mdis changes its gate charge by a similar amount, and a residue of 0.2 fC a pixel already moves VDIS by 2 mV, which is 3% of the step. Only a VDIS driver that delivers about 1 nC within half a microsecond, to 2 mV, would keep the first step right.

## Fix

The standby switch and STBY_N are removed. The packet is kept at 0.8 fC with 2.5 times less current for 2.5 times longer: I_DIS is 40 nA and the pulse is about 20 ns at tt, with the I_DIS / I_PW ratio of 1/42.5 unchanged (the generator feeds 25 Mdis replicas and 10 replicas of the one-shot's VPW device from the same units). The running sink then fits inside the power-down limit, so the pixel keeps counting in power-down and nothing has to be re-formed at release. At ff_hot the power-down current is 41.5 nA against 50 nA, and the first step after release is within 0.05% of the same event with the column on throughout.

The cost is a dead time of about 21 ns at tt (28 ns at ss_cold) instead of 12.5 ns, still inside the 50 ns re-arm row.
