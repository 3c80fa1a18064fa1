# Drawn delay node lengthened the pulse

## Symptom

The first clean extraction of the pixel gave a storage step of 4.59 mV at tt in the count bench (`signoff sim signoff/pixel.toml count --corner tt --samples 0`), against 3.98 mV on the schematic. The packet_width bench on the extraction gave a nominal width of 9.36 ns against 8.09 ns.

## Cause

The delay node carries 4.1 fF of extracted wiring: the metal 4 run from C_D's top plate to its drop beside thr_n, the drop itself, the channel tracks to the pre-charge and switch drains and the threshold gates, and 0.6 fF of C_D's own strap. The schematic's estimate was 0.3 fF. With C_D at 24 fF and about 10 fF of device load, the extra 4 fF lengthens the discharge by about 15%. Removing only the delay node's wiring from the extracted netlist gave 8.09 ns and 3.98 mV again, and removing the wiring of the cascode gates, PULSE and PULSE_B moved the step by less than 5%.

## Fix

C_D is now 2.95 um square (19.6 fF with its perimeter term), so that the delay node's total capacitance is what it was on the schematic. The extracted step is 4.02 mV at tt and 4.60 mV at ss_cold, against 4.00 mV and 4.59 mV for the schematic with the 3.3 um C_D and its wire estimates, in the packet_width and count benches at `--samples 0`. C_D's mismatch rises from about 0.65% to 0.7% of the packet by area. The capacitor is sized from the device table in layout/pixel.py, so a later change of C_D moves the drawn capacitor with it.
