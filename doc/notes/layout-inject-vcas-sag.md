# Injected step falls behind the photon step on the drawn pixel

## Symptom

On the extracted pixel the inject bench gives an injected step 3.04% below the photon step at ff_hot (3.374 mV against 3.480 mV), against the specification's 3%. It gives 2.90% at tt and 0.77% at ss_cold. The schematic gives 0.82% at ff_hot. Figures from `signoff sim signoff/noatally.toml inject --corner C --samples 0`.

## Cause

During the injected burst every pixel of the row fires, and the bench copies the pixel's draw on each bias line 255 times. The VCAS dip over the burst is 49 mV on the extraction against 33 mV on the schematic. Each cascode gate line carries about 3.4 fF of wiring (1.2 fF to VSS, 1.0 fF to the other gate line, 0.4 fF to PULSE or PULSE_B), against 0.3 fF in the schematic's estimate, and it charges from VCAS at every event. Removing the gate lines' wiring from the extracted netlist brought the dip back to 32 mV and the mismatch to 2.42%. Removing the one-shot's wiring gave 1.57%, so the one-shot's parasitics add to it. No single piece of wiring moves the figure by more than a few tenths of a percent.

## Fix

Not fixed. Attempt 1, a VSS metal 2 line between the two gate columns, cut their mutual coupling from 1.02 fF to 0.67 fF but added capacitance to VSS, and gave 3.07%. It is reverted. Shorter gate lines need the drivers moved up against the cascodes, or the VCAS source must hold the line better during a row burst. The row stands in the pending list with these figures.

These figures come from the pixel with the 100 nA sink and the standby switch. The circuit that followed (40 nA for about 20 ns, no standby switch) was drawn later and has its own figures in the pending list.
