# The pixel failed DRC once abutted

## Symptom

With SEL and INJ moved to metal 3 rows and the supply mesh added, the pixel passed DRC and LVS alone, but its 2 by 2 array of abutted copies failed DRC (`signoff run` of a configuration listing build/gds/array.gds, groups drc and lvs). KLayout reported nsdm.1 at six places and psdm.1 at two along the row boundary (y 21 um), and capm.2b_a at the top right corner of the lower pixels, which Magic also gave as capm.11.

## Cause

- The n implant of Mdis and its dummies ends 0.085 um inside the top and bottom edges, and the p implant of the top and bottom substrate taps 0.01 um inside them. Two abutted rows then leave gaps of 0.17 um and 0.02 um between like implants, under the 0.38 um spacing rule. One cell alone cannot show a gap whose other side lies in its neighbour.
- A second VSS drop from the metal 4 row to metal 2 at x 21.35 um put a metal 3 pad 0.76 um above the C_S plate of the pixel below, against the 1.2 um that the MIM bottom plate needs from other metal 3. A later drop at the bottom rail's via came 1.19 um from the plate of the pixel below and to the right.

## Fix

- The layout script takes every n or p implant that ends within its spacing rule of the top or bottom edge to the edge itself, so it merges with its twin across the boundary.
- Each pixel has one VSS drop, at x 1.2 um and y 0.7 um, 1.4 um from any neighbouring C_S plate, sharing one metal 2 pad with the VSS column's via to the bottom rail (two pads 0.15 um apart on a 0.14 um wire left a notch under the metal 2 spacing).
- The metal 5 columns grew from 3.0 to 3.2 um, so that two via4 cuts fit side by side with 0.31 um of enclosure, and the via4 cuts on VSS sit 0.35 um inside the cell.

The pixel and the 2 by 2 array then passed DRC in KLayout and Magic and matched in LVS.
