# Injected step lost when INJ fires a whole row

INJ is a row line, so in injection test mode all 256 pixels of a row fire at once, while photons arrive one pixel at a time. Each event draws charge from the shared bias lines. The sink's gate drivers charge the two thick-oxide cascode gates from VCAS, about 20 fC net for each pixel and event at tt. The one-shot's VPW device kicks VPW through its gate-drain capacitance, about 26 fC each way with no net charge. VQB and VDIS see smaller kicks with no net charge. The inject bench copies the pixel's own draw, times 255, onto the lines during the burst.

## Symptom

With the bias generator driving each line through one 2.56 mm met1 line of 2.3 kOhm, VCAS at the pixel fell from 1.36 V to 0.55 V during the burst at tt and was still at 0.67 V when the photons arrived 0.3 us after it. The tail node fell to a few millivolts. Both steps vanished (0.5 uV injected, 2.6 uV photon), and match_pct read 80%.

## Cause

Two faults combined.

- The bench put the whole row's charge through one column line. In an array, each bias line runs down its own column from a bus at the array edge, so a row burst loads 256 column lines with one pixel each, and only the bus sees the whole row.
- The VCAS branch of the generator is a diode stack fed by 0.5 uA, and a diode only sinks. A row firing every 160 ns draws 32 uA on average from VCAS, so the line ran down and recovered at 0.05 V/us.

Once both are mended, a smaller effect sets the match. The row's charge on VCAS and VPW stays on the bus for the rest of the pulse, since the bus recovers in microseconds. A lower VCAS during the pulse takes charge from the tail node, and a kicked VPW shortens the pulse, so each injected packet comes out smaller by an amount set by the bus decoupling. A photon's own draw is taken from its own column line, which recovers through 2.3 kOhm and 1 pF within about 3 ns, well inside the 8 ns pulse.

## Fix

The bench's bias generator now models the array routing.

| Part | Model |
|---|---|
| Edge bus | 2.56 mm of 10 um met3 from the generator, with MIM decoupling at its far end |
| Column of the pixel under test | 2.56 mm of 0.14 um met1, then the wire and other pixels' static load (estimate) |
| Other 255 columns | one line of 1/255 of the resistance and 255 times the capacitance, with the rest of the row's copied draw at its far end |
| VCAS source | the replica diode stack at 128 uA (256 units), so it can supply a row burst |

Photon events use the same line model with the copy switched off, so the other columns' capacitance is present in both cases.

The inject bench gave these results while the bus was sized (schematic, 16 injected events then 16 avalanches). The last three rows used a follower with its body tied to its source, which was later reverted; it moved both steps by about 0.6% and not their match.

| Bus MIM on VCAS and VPW | Bus MIM on VQB and VDIS | VCAS source | Corner | match_pct | Injected step | Photon step |
|---|---|---|---|---|---|---|
| 1 nF | 1 nF | 0.5 uA | tt | 0.51% | 3.972 mV | 3.992 mV |
| 100 pF | 100 pF | 128 uA | tt | 3.05% | 3.890 mV | 4.012 mV |
| 300 pF | 300 pF | 128 uA | tt | 1.82% | 3.937 mV | 4.010 mV |
| 500 pF | 500 pF | 128 uA | tt | 1.30% | 3.957 mV | 4.009 mV |
| 500 pF | 500 pF | 128 uA | ff_hot | 1.74% | 3.507 mV | 3.570 mV |
| 1 nF | 1 nF | 128 uA | tt | 0.74% | 3.977 mV | 4.007 mV |
| 1 nF | 1 nF | 128 uA | ss_cold | 0.19% | 4.543 mV | 4.535 mV |
| 1 nF | 1 nF | 128 uA | ff_hot | 0.99% | 3.531 mV | 3.566 mV |
| 1 nF on VCAS, 100 pF on VPW | 100 pF | 128 uA | tt | 2.12% | 3.926 mV | 4.011 mV |
| 1 nF on VCAS, 100 pF on VPW | 100 pF | 128 uA | ff_hot | 2.31% | 3.487 mV | 3.569 mV |
| 1 nF | 100 pF | 128 uA | tt | 0.74% | 3.977 mV | 4.007 mV |
| 1 nF | 100 pF | 128 uA | ff_hot | 0.97% | 3.530 mV | 3.565 mV |
| 1 nF | 100 pF | 128 uA | ss_cold | 0.003% | 4.575 mV | 4.575 mV |
| 1 nF | 100 pF | 128 uA | tt | 0.75% | 4.001 mV | 4.031 mV |
| 1 nF | 100 pF | 128 uA | ff_hot | 0.98% | 3.553 mV | 3.588 mV |

The error scales with the charge of one row event over the capacitance on the bus, including the 255 pF of the other column lines. The worst corner is ff_hot, where 1 nF on VCAS and VPW gives 0.98% and 500 pF gives 1.74%. VQB and VDIS need no more than 100 pF. The first row passes the 16-event bench only because the burst is short. Its VCAS has sagged by 64 mV at the end of the burst, the photons are measured at that level, and a burst of 128 would take about 0.5 V from a 1.26 nF bus.

## Array requirement

| Line | Routing | Bus decoupling | Source |
|---|---|---|---|
| VCAS | one line a column, from an edge bus | 1 nF MIM (about 0.5 mm2) | must source the average gate-driver current, 20 fC for each event of each pixel (32 uA for a 256-pixel row burst, about 1.3 mA for 65536 pixels at 1 Mcount/s) |
| VPW | one line a column, from an edge bus | 1 nF MIM | a diode replica is enough, since the net charge is zero |
| VQB | one line a column, from an edge bus | 100 pF MIM | diode replica |
| VDIS | one line a column, from an edge bus | 100 pF MIM | diode replica |

The row length is 256. A bias line that runs along the row, so that one line carries a whole row burst, is not allowed. A class-A replica covers one row in test mode. For the whole array counting photons, VCAS needs a buffered source.

With the committed circuits and the 1 nF and 100 pF buses, the sign-off run gives a match of 0.74% at tt, 0.04% at ss_cold and 0.97% at ff_hot, and the standby event row at ff_hot holds (1.45 mV against 4 mV).

## Not done

No change was made to the pixel. The VCAS charge is mostly the cascode gate charge, which the packet's make-before-break needs. Sharing charge between the two gates would leave both below the conduction level for a moment, and a smaller swing would need a second low level inside each pixel. Neither was simulated. The larger capacitance on VDIS (about 365 pF with the other columns) slows its recovery from standby through the generator's 1 uA.
