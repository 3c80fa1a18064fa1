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

Not fixed. The sensitivity lies in the pixel's bias scheme, and nothing at the array edge can follow a local VSS. Ways out are a mesh that holds a bright column's VSS rise to a few tenths of a millivolt (at ff_hot VCAS alone already takes 0.90% of the 1%), with the metal 4 rows sized and modelled, or a sink and delay pair whose currents follow the local ground alike. Either changes the design and needs its own review. Until then the row is missed in sign-off at every corner.
