# Readout offset from the select kick

## Symptom

The array bench reads each pixel of the extracted 2 by 2 array with SEL high, pulses RST_N, and reads COL again in the same select window. Its first version turned the difference into a count with the step of the pixel given 64 avalanches alone, as the difference over the step. The pixel given no avalanches then read 1.36 counts at tt, and the worst count error was 1.36 counts against 1 (extracted array, `signoff sim signoff/array.toml array --corner tt --samples 0`). Every pixel read high by about the same amount (16.60 and 40.24 counts for 16 and 40).

## Cause

When SEL rises, the column pulls the follower's source down and Msf's gate-source capacitance carries part of that swing onto STORE. The pixel with no events settled 5.82 mV below its level before the select edge at tt (select_kick_mv, extracted). The reset inside the select window pins STORE to VDD and removes that kick from the second sample only, while the reset device's own release kick appears in both samples, since the pixel was reset the same way before counting. The difference therefore carries the select kick as an offset, which the follower's gain takes to about 4.8 mV at COL.

| Corner | Select kick on STORE | Offset at COL | Offset | Dark pixel, difference over step |
|---|---|---|---|---|
| tt | -5.82 mV | 4.79 mV | 1.39 counts | 1.36 counts |
| ss_cold | -4.65 mV | 3.83 mV | 1.12 counts | 1.10 counts |
| ff_hot | -6.39 mV | 5.26 mV | 1.43 counts | 1.40 counts |

The figures come from `signoff sim signoff/array.toml array --corner CORNER --samples 0` on the extracted array (select_kick_mv, offset_mv and offset_counts). The last column is the dark pixel's difference divided by the 64-event pixel's difference over 64, computed from the same figures.

The note on the storage node kicked by the select edge takes the kick as common to both samples of the double sample. It is common to the signal sample and to a level read before the reset, but not to the level read after a reset that happens while SEL is high.

## Fix

None in the circuit. The tester's calibration already fits an offset for every pixel from its burst of 0 (Gain calibration, section Calibration table). The bench now does the same with the array's own pixels: the offset comes from the pixel with no events and the step from the pixel with 64, both from the same run. A pixel that reads another pixel's count still misses by at least 16 counts. With that, the worst count error was 0.42, 0.35 and 0.49 counts at tt, ss_cold and ff_hot with the W 35 um select switch (extracted array, same command), and the offset itself is printed as offset_counts. The final drawing's W 16 um switch gives 0.85, 0.79 and 0.90 counts in the sign-off run of revision b52ca09 (`signoff run signoff/array.toml`, from a clean clone). Its worst pixel is the one given 16 avalanches, which reads 15.1 to 15.2 counts, because the first counts near the reset level come out small where the select switch nears saturation (see Wake on a readout sequence). The offset there is 1.33, 1.07 and 1.38 counts.
