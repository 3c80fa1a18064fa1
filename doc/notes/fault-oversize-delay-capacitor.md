# The oversize delay capacitor fault shorts the supplies

## Symptom

In the sign-off run of revision b52ca09 (`signoff run signoff/noatally.toml` from a clean clone) the planted fault delay_capacitor_oversize was not caught. Every step_window run gave no value, because signoff could not extract the patched pixel: "the ports VDD and VSS are shorted (that net is the substrate's)".

## Cause

The patch draws C_D at 4.2 um square instead of 2.82 um. C_D keeps its top right corner and grows down and to the left. At 4.2 um its metal 3 bottom plate, which is VSS, reaches x 10.81 um and y 4.76 um and overlaps the metal 3 pad of the VDD drop from the metal 4 mesh row to the pixel's VDD column at x 10.62 um, y 5.2 um. Its metal 4 top-plate strap, which is the delay node, also runs down into the metal 4 VDD row at y 4.6 to 5.8 um. Both were drawn after the fault was written, for the supply mesh.

Any C_D over about 3.1 um now reaches the VDD row. A 3.1 um C_D adds about 20% to the delay node's capacitance, which moves the step by less than the step window allows, so a smaller mistyped size would not test the window either.

## Fix

None yet. The case stays in as a listed miss in the pending list. It needs room below C_D, either the VDD mesh row and its drop moved out of C_D's growth or C_D anchored where it can grow without meeting other metal, before it tests the step window again. A designer making this slip would also see it in the pixel configuration's DRC and LVS, which the models configuration does not run.
