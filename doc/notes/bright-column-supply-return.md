# Bright column with the drawn VCAS line and supply columns

The count bench's far pixel now sits on the drawn lines. VCAS is 5376 um of 1 um metal 2 from the edge bus, the bench generator's VCAS branch runs at 289 uA to fit the power-down share, and the pixel's VDD and VSS are its 3 um metal 5 columns, fed from both ends with the pixel in the middle. In the bright-column run the other 255 pixels of the column draw their averaged VCAS current on the VCAS line and their averaged supply current on the two supply columns, as measured in the lone run. Their VDD current leaves out the follower's, since they are not selected.

## Symptom

The row vcas_bright_column (1%) is missed at every corner. All figures are from the extracted pixel, `signoff sim signoff/noatally.toml count --corner C --samples 0`.

| Corner | Pixel draw, VCAS | Pixel draw, VDD | VCAS drop | of which at the bus | VDD drop | VSS rise | Step change |
|---|---|---|---|---|---|---|---|
| tt | 290 nA | 2.80 uA | 59.3 mV | 33.6 mV | 4.63 mV | 4.87 mV | 2.41% |
| ss_cold | 336 nA | 2.39 uA | 54.7 mV | 27.1 mV | 3.72 mV | 4.02 mV | 2.26% |
| ff_hot | 232 nA | 3.77 uA | 53.2 mV | 32.2 mV | 5.96 mV | 6.09 mV | 3.25% |

Before the drawn lines (1 um of metal 1 over 2.56 mm for VCAS, the generator at 512 uA, ideal supplies) the same bench gave 0.13%, 0.08% and 0.37%.

## Cause

The VCAS line and the smaller VCAS branch are not the cause. With the supply columns carrying only the pixel's own current (the deck's `alter` lines for the column's VDD and VSS currents set to zero in a scratch copy, same command), the step change is within the row at every corner:

| Corner | VCAS drop | Step change, VCAS only | Step change, VCAS and supply |
|---|---|---|---|
| tt | 59.3 mV | 0.36% | 2.41% |
| ss_cold | 54.7 mV | 0.13% | 2.26% |
| ff_hot | 53.2 mV | 0.90% | 3.25% |

An earlier version of the bench, with the SPAD's well on the bench's ground, split the supply part at tt: 0.32% with VCAS alone, 2.26% with the other pixels' current on the VSS column as well, and 2.36% with it on both columns. So the VDD drop costs about 0.1% and the VSS rise about 1.9%.

VDIS and VPW are voltages referred to the generator's ground. A rise of the pixel's own VSS takes the same few millivolts off the gate drive of Mdis and of the one-shot's VPW device. Near weak inversion 4.9 mV of gate drive moves a current by about 11% (computed for a slope factor of 1.3), and the two devices do not move alike, since Mdis (W 0.6, L 20 at 40 nA, 1.3 uA a square) and the VPW device (W 3, L 4 at 1.7 uA, 2.3 uA a square) sit at different inversion levels. The packet follows I_DIS / I_PW, and the runs above put its sensitivity at about 0.4% a millivolt of the pixel's VSS.

The supply model is the metal 5 column alone (two halves of 2688 um in parallel, 12.3 Ohm at tt and 12.5 Ohm at ff_hot). The metal 4 rows of the mesh, which would spread a bright column's current into its dark neighbours, are not modelled, so the drop is an upper bound for this drawing.

## Fix

The supply model was the fault, and the drawing was then strengthened for the injected step (see Injected step with the drawn row and supply lines).

- The metal 5 columns grew from 3.2 to 8.4 um, with four via4 cuts to each metal 4 row.
- The mesh bench solves a bright column on the drawn mesh (the middle column at 10 Mcount/s, the rest idle). The bright column's current spreads into its neighbours through the metal 4 rows, and the middle pixel's rise is 0.055 mV on VDD and 0.054 mV on VSS at tt (0.067 and 0.065 mV at ff_hot), against 4.6 and 4.9 mV on the 3 um metal 5 column alone in the runs above. In the resistance seen by half the column's current at one node, that is 0.152 Ohm on VDD and 0.139 Ohm on VSS at tt (`signoff sim signoff/noatally.toml mesh --corner tt,ss_cold,ff_hot --samples 0`, figures vdd_bright_ohm and vss_bright_ohm).
- The fixture draws the column's other pixels at a mesh node behind that resistance, as 46.5 um and 42 um of the 8.4 um metal 5 taken out of the two halves, so the pixel's own current still sees the whole column.

| Corner | VDD drop | VSS rise | VCAS drop | Step change |
|---|---|---|---|---|
| tt | 0.089 mV | 0.067 mV | 60.2 mV | 0.32% |
| ss_cold | 0.071 mV | 0.053 mV | 55.5 mV | 0.31% |
| ff_hot | 0.113 mV | 0.087 mV | 54.0 mV | 0.86% |

The row vcas_bright_column is met at every corner again (extracted pixel, `signoff sim signoff/noatally.toml count --corner C --samples 0`). The pixel's sensitivity of about 0.4% a millivolt of its own VSS remains. The whole array at 10 Mcount/s raises the middle pixels' VSS by 1.4 to 2.2 mV over the corners against the edges (mesh bench, vss_rise_10m_mv), a gain that depends on the scene by up to about 0.9%, which the flash work must keep in view.
