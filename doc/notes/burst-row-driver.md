# Injection row driver

The burst generator's INJ output reaches the pixels through a sky130_fd_sc_hd buffer and a row wire of 256 pixels at 10 um pitch. In the injection drive path, the row is modelled as eight RC sections, each with 320 um of kit met2 resistor, an estimated wire capacitance and the Minj gates of 32 pixels. The pixel under test sits at the far end.

## Symptom

With one buf_16 and a 0.3 um met2 line, INJ at the far pixel peaked at 1.42 V at ss_cold (VDD 1.62 V) during the 10 ns pulse and never reached 90% of the supply. Widening the line to 1 um let INJ reach 1.54 V, but the buffer's own output still took 7.3 ns to rise.

## Cause

Minj is an nfet_g5v0d10v5 of W 10 L 0.5, so each pixel puts about 20 fF of thick-oxide gate on the row, and the row carries about 6 pF in all. At the slow corner a single buf_16 cannot charge that within a 10 ns pulse, and the 0.3 um line added about 1.2 kOhm in series.

## Fix

The row is 1 um met2 (about 45 Ohm per section) and is driven by four buf_16 in parallel.

| Corner | INJ rise at far pixel (10 to 90%) | Fall | Width at half supply | Pulses for a count of 16 |
|---|---|---|---|---|
| ss_cold | 2.64 ns | 1.36 ns | 9.72 ns | 16 |
| tt | 2.33 ns | 1.55 ns | 9.91 ns | 16 |
| ff_hot | 2.27 ns | 1.71 ns | 9.92 ns | 16 |

These come from a transistor-level drive path with the burst generator in Icarus. A smaller Minj would allow a single buffer.
