# Injected step with the drawn row and supply lines

The inject bench now drives INJ along the drawn row (5632 um of 1 um metal 3 in eight sections of 32 pixels) and reads a pixel at each end of it. Both pixels draw their bias from drawn 5376 um metal 2 column lines off a 5632 um edge bus, the generator's VCAS branch runs at 289 uA, and each pixel's VDD and VSS are its metal 5 columns fed from both ends. The near pixel has its own bias column, supply columns and column line.

## Symptom

With 3 um metal 5 supply columns, inject_match (3%) was missed at ss_cold and ff_hot and met at tt with no margin. All figures are from the extracted pixel, `signoff sim signoff/noatally.toml inject --corner C --samples 0`.

| Corner | Far pixel, before | Far pixel | Near pixel | Injected step, far | Photon step, far |
|---|---|---|---|---|---|
| tt | 2.17% | 3.00% | 2.59% | 3.899 mV | 4.019 mV |
| ss_cold | 2.53% | 3.13% | 3.21% | 3.866 mV | 3.991 mV |
| ff_hot | 2.38% | 3.15% | 3.22% | 4.155 mV | 4.290 mV |

The column "before" is the bench with 1 um of metal 2 at a 10 um pitch for INJ, 2.56 mm of metal 1 column lines, the generator at 512 uA and ideal supplies.

## Cause

With all the drawn lines and the SPAD's well still on the bench's ground, tt gave 3.31% (near pixel 2.92%). Each change was then undone alone in a scratch copy of the bench files, at tt:

| Undone | Far pixel | Near pixel |
|---|---|---|
| nothing | 3.31% | 2.92% |
| generator's VCAS branch back at 512 uA | 3.25% | 2.86% |
| bias column lines and edge bus as before | 3.35% | 2.95% |
| INJ sections as before (1 um metal 2, 320 um, 64 fF) | 3.22% | 2.89% |
| VDD column (VSS column kept) | 3.30% | 2.90% |
| VSS column (VDD column kept) | 2.30% | 1.90% |
| both supply columns | 2.29% | 1.88% |

The VSS column alone adds about 1%. An injected event sends its current into the pixel's VSS through Minj: the charge of the SPAD node and the quench current while INJ is high, 661 fC an event against 298 fC for an avalanche, whose current leaves by the anode. In one run of the first version at tt with the one-shot's nodes saved, the 12.3 Ohm of the two metal 5 halves turned it into a VSS rise of up to 4.5 mV at the start of the injected event, and the injected pulse came out 19.71 ns long against 20.09 ns for a photon. The steady VSS sensitivity of the packet, about 0.4% a millivolt (see Bright column with the drawn VCAS line and supply columns), makes the pixel sensitive to such a rise.

## Fix

Attempt 1, kept: the SPAD model's well capacitance (50 fF) faced the bench's ground, so the charge that Minj took from the well ran back through the VSS column, while on the chip the well faces the pixel's own substrate. The SPAD model now has a substrate pin, tied to the pixel's VSS. This gave the table under Symptom, 3.00% at tt against 3.31%.

Attempt 2, not kept: 2 nF of edge-bus decoupling on VCAS and VPW instead of 1 nF (1000 um square MIMs in a scratch copy of the generator, same command) gave 2.99% (far) and 3.06% (near) at ss_cold, against 3.13% and 3.21%. The bus dip is no longer the main term.

Attempt 3, kept: the metal 5 supply columns of the drawing grew from 3.2 to 8.4 um, with four via4 cuts to each metal 4 row. For a row-wide injection every column of the row carries its own pixel's current alone, so the mesh's metal 4 rows do not help and the column's width is the lever. The near pixel's supply columns in the bench follow the drawing too. In the sign-off run of revision b52ca09 (`signoff run signoff/noatally.toml` from a clean clone), with the final drawing's select switch and wiring, the match was:

| Corner | Far pixel | Near pixel |
|---|---|---|
| tt | 2.83% | 2.33% |
| ss_cold | 2.58% | 2.67% |
| ff_hot | 2.70% | 2.72% |

Both pixels meet the 3% row at every corner (rows inject_match and inject_match_near), with less margin than the 2.17 to 2.53% before the drawn lines. The remaining cause is the pixel's sensitivity to its own VSS and the coupling of hit_b onto the timeout node, which only injected events reach.
