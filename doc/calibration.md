# Gain calibration

The tester measures every pixel's gain with bursts of injected pulses and keeps a table of gains and offsets, which turns each pixel's COL drop back into counts. An injected pulse removes the same packet as an avalanche, so a gain found with INJ holds for photons.

## Procedure

For each burst the tester:

- raises SEL and pulses RST_N low,
- waits 1 us and reads COL (the level before),
- sets COUNT and raises TEST_EN, so that the burst generator fires COUNT pulses 16 clocks apart,
- waits for BUSY to fall, lowers TEST_EN, waits 1 us and reads COL again with SEL still high (the level after).

We take bursts of 0, 32, 64, 96 and 128 pulses from every pixel. The burst of 0 shows the offset on its own, and 128 spans the full scale.

COL must have settled before each reading. When SEL rises the column starts from the column source's compliance floor, and a reading taken too early is low by tens of millivolts (see the note on column settling). The level before is common to every burst of a pixel, so an error there moves the offset only, but it must not change from burst to burst.

`python3 -m noatally.calibrate RAW.csv -o TABLE.csv` fits the drop (before less after) against the count by least squares for every pixel. A pixel's count is then (drop - offset_mv) / gain_mv_per_count, with the drop in mV.

## Raw file

The raw file is CSV with one record a pixel and burst, in any order. Lines that start with # are comments. The first other line is the header `pixel,count,col_before_v,col_after_v`.

| Column | Unit | Contents |
|---|---|---|
| pixel | | index from 0, row times the number of columns plus column |
| count | counts | pulses in the burst, 0 to 255 (the burst generator's COUNT) |
| col_before_v | V | COL after reset, before the burst |
| col_after_v | V | COL after the burst |

The last line is `end,N`, where N is the number of records. The tester writes it after the last record, so a file without it was cut short.

## Calibration table

| Column | Unit | Contents |
|---|---|---|
| pixel | | index, as in the raw file |
| bursts | | bursts fitted |
| gain_mv_per_count | mV per count | slope of the COL drop against the count |
| offset_mv | mV | drop at zero count, from the fit |
| reset_v | V | mean COL before the bursts, the pixel's reset level on the column |
| residual_pct | % | worst distance of a burst from the fitted line, of the fitted swing between the smallest and largest burst |
| flags | | ok, or gain_low, gain_high and nonlinear, separated by semicolons |

## Screens

A flagged pixel stays in the table with its figures.

| Flag | Limit | Reason |
|---|---|---|
| gain_low, gain_high | 2.8 to 5.6 mV per count | The step window of the design review. A halved or doubled packet falls outside it at every corner, since the COL slope of the extracted pixel is 3.17 mV per count at ff_hot and 3.84 mV per count at ss_cold. |
| nonlinear | 2% of the swing | The specification's INL limit. For a bowed response the least-squares line passes closer to the bursts than the endpoint line does, so a pixel flagged here also misses the INL limit. |

The COL slopes are the count bench's col_step_mv in the sign-off run of revision 286f46b on the extracted pixel (3.47 mV per count at tt). Note that at ff_hot the lower limit is 3.3 sigma of the step spread below the mean, so about one pixel in 2000 is flagged gain_low by mismatch alone.

## Rejections

A record or pixel that cannot be calibrated is rejected with its file, line and pixel. The table of the good pixels is still written, every rejection is listed, and the command exits with status 1. A missing file, or one without the header, writes no table.

| Case | What is rejected |
|---|---|
| missing file, no header or a wrong header | the file |
| record with a missing field, a field that is not a number, a count outside 0 to 255 or a voltage that is not finite | the record and its pixel |
| no end line, an end line that disagrees with the records, or a record after it | the file is reported, and the pixel of the last record is rejected when the end line is missing |
| fewer than 4 bursts, or fewer than 3 different counts | the pixel |
| COL higher after a burst of one or more pulses than before it | the pixel |

## Array run

`make calibration-array` runs a 64 by 64 array of the real-number model (rtl/pixel_model.sv, or the file given as PIXEL_MODEL) through the procedure above in one Icarus run. The pixels share the real burst generator (rtl/burst.sv) on INJ. Each pixel's STEP_MV is drawn with a fixed seed around the model's own STEP_MV, with the step spread of the extracted pixel (sigma 2.75% of the mean from the 30 mismatch samples of the packet bench at tt in the CI run of ed186a9). The run writes the raw file, calibrates it, then exposes every pixel to 100 photons 100 ns apart and converts the drop back to counts, once with the pixel's own gain and offset and once with the array's mean gain and offset for all. The bench stops if a burst fires a wrong number of pulses, and the run fails if any record is rejected.

The model's TICK_NS is raised to 20 ns for this run, which takes about two and a quarter minutes on one core. On a 16 by 16 array, with the model's earlier typical-corner fit, the rms count error after calibration was 0.10099 counts with the model's own 1 ns tick and 0.10101 counts with 20 ns, and the worst 0.15919 and 0.15921 counts.

| Figure, 100-count exposure | Own gain and offset | One gain for all |
|---|---|---|
| rms count error | 0.097 | 2.77 |
| worst count error | 0.160 (pixel 860) | 10.5 (pixel 860) |

The calibrated gains have a mean of 3.506 mV per count and a sigma of 2.74% of it (3.165 to 3.865 mV per count), no pixel is flagged, and the worst residual is 0.21% of the swing. These figures come from `make calibration-array` (2 min 15 s) on the model with its defaults, the typical-corner fit to the extracted pixel of revision ed186a9 (STEP_MV 4.007 mV, STEP_CHANGE -0.43%, SF_GAIN 0.851 with its fitted curvature). The model has no read noise, so the error after calibration is the model's own nonlinearity and droop, which a straight line through the bursts leaves behind. With one gain for all, the error is the step spread times the count.
