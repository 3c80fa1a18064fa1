# Mdis dummies stopped the simulator at ss

## Symptom

The count bench on the extraction failed at ss_cold with "Transient op failed, timestep too small" (`signoff sim signoff/pixel.toml count --corner ss_cold --samples 0`). The schematic ran at the same corner. Run outside signoff, the same deck stops with "Fatal: Pclm = -0.00432268 is not positive" in the model of one of Mdis's dummies.

## Cause

The dummies beside Mdis were drawn at W 0.42, L 20. The kit's bin for that size has a negative Pclm at the ss corner, which BSIM4's parameter check rejects. Under signoff's compatibility mode the check does not stop the run, and the operating point fails instead. A one-device check at ss shows the fault for W 0.42 at L 20 and L 19, and none for W 0.45, 0.5, 0.55 and 0.6 at L 20, nor for the 0.42/4 dummies of the VPW device.

## Fix

The Mdis dummies are W 0.45, L 20. They stay shorted (every terminal on VSS), so LVS drops them, and the extracted pixel now runs at all three corners.
