# Wake on a readout sequence

The wake bench follows a readout sequence in a column of 256 pixels. Row A's pixel is reset and read with the column on, and the column is then powered down for 1 us. PD is released as SEL of row A falls and SEL of row B rises, and row B's pixel is at full scale, so COL has to fall from the reset level to full scale while the column source starts up. The figure is the time from PD's release until COL, at the foot of the column where it is read, stays within 2 mV of its final value. The same sequence is also run from the settled power-down, as after an exposure, with row A selected throughout it.

| Part | Model |
|---|---|
| Pixels of rows A and B | the pixel at the top of the column, extracted (schematic with `--schematic`) |
| Row B's full scale | STORE set by initial condition 128 packet steps below VDD (4.00, 3.98 and 4.26 mV at tt, ss_cold and ff_hot) |
| SEL of each row | a sky130_fd_sc_hd__buf_16 at the near end, 5632 um of 1.5 um metal 3 (sky130_fd_pr__res_generic_m3) in eight sections |
| Load on each SEL section | the select gates of the row's other pixels, with drain and source on the other columns, and 6.80 fF of SEL wiring a pixel |
| COL | 5376 um of 0.5 um metal 2 (sky130_fd_pr__res_generic_m2) in eight sections, with the 2 pF column wire spread along it |
| Other pixels on COL | 254, lumped by section (benches/othercol.spice), each with its follower, its select switch and 7.24 fF of COL wiring |
| Column source | the column load at the foot, with the other 255 columns' loads on VBN |

The SEL and COL wiring a pixel is taken from the extracted pixel (`signoff extract signoff/pixel.toml pixel`). That pixel still draws SEL on metal 2, so its SEL wiring stands in until the metal 3 row line is drawn. Its COL wiring is 2.05 fF to the follower's source and 5.19 fF to nets that are held while the pixel is not selected. The first step after release is taken with row A selected throughout, since a storage node on a moving column follows it through the follower's gate-source capacitance and a 100 ns window would read that as a step.

## Symptom

With the drawn select switch (W 35 um, nf 7) the readout sequence misses the 1 us row at every corner, on the extracted pixel and on the schematic alike.

    signoff sim signoff/noatally.toml wake --corner tt,ss_cold,ff_hot --samples 0 -j 2
    signoff sim signoff/noatally.toml wake --corner tt,ss_cold,ff_hot --samples 0 -j 2 --schematic

| Netlist | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| extracted | settle_ns | 1322 | 1338 | 1364 |
| extracted | long_settle_ns, after the settled power-down | 1666 | 1639 | 1563 |
| extracted | COL swing (mV) | 573 | 552 | 622 |
| schematic | settle_ns | 1320 | 1336 | 1360 |
| schematic | long_settle_ns | 1668 | 1641 | 1561 |

The same column load in the count bench costs the first count. With the pixels' COL wiring in benches/othercol.spice, the extracted pixel's first COL step is under half the median step at every corner (0.49 of it at tt, from the run's count.dat), so counted is 127 and first_counts 19 at tt, ss_cold and ff_hot. INL is 0.92%, 0.80% and 1.04%, and the column headroom at ss_cold is 78.8 mV.

    signoff sim signoff/noatally.toml count --corner tt,ss_cold,ff_hot --samples 0 -j 2

## Cause

Only the 5 uA column source pulls COL down, so COL slews from row A's level to row B's. It then approaches row B's level as row B's follower takes over the current, which lasts about five times C nVt / 5 uA. Both parts scale with the column's capacitance, which the slew rate of the schematic run (0.55 V/us at tt) puts at 9.1 pF. About 2 pF is the column wire, 1.84 pF the pixels' COL wiring and about 5.2 pF the 254 other select switches, whose COL diffusion and gate overlap come to about 20 fF each. After a settled power-down row A's follower has carried COL up to where its current meets the column's leakage, and the swing is 120 to 200 mV larger than after 1 us of power-down.

In the count bench the same time constant leaves the first step short. A step that follows a quiet column has no residue of the step before it, and only about half of it has arrived 100 ns after the event.

## Fix

The select switch is W 14 um, L 0.35 um, nf 2: two fingers of 7 um on either side of one inner diffusion, which is COL, with the follower's source on the two outer diffusions. COL then sees 2.03 um2 of diffusion, against 8.95 um2 in the schematic and 5.8 um2 in the drawing before, and 14 um of gate edge against 35 um. W/L is 40, four times Msf's. The same size is in benches/othercol.spice and in the SEL row loads (benches/selrow.spice). The pixel layout still draws the W 35 um switch, so until it is redrawn the benches' extracted pixels carry the old switch, and the figures below are from the schematic.

    signoff sim signoff/noatally.toml count wake noise --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 2

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| settle_ns | 1000 | 828 | 811 | 887 |
| long_settle_ns (no row) | | 1029 | 980 | 1057 |
| First step after PD release | 3% | 0.03% | 0.03% | 0.03% |
| SEL of row B within 5% (ns) | 30 at ff_hot (budget) | 7.3 | 11.2 | 6.6 |
| INL | 2% | 1.51% | 1.35% | 1.64% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 | 128, 20 |
| COL above 0.35 V (mV) | 50 at ss_cold | 370.7 | 164.4 | 560.5 |
| Step near full scale against near reset | 1% | 0.16% | 0.18% | 0.30% |
| Read noise (mV), same column with the 2 pF lumped at COL, kT/C at C_S = 200 fF | 0.5 | 0.25 | 0.23 | 0.27 |

The schematic's step is about 3.2 to 3.6 mV, smaller than the extracted pixel's, so its column headroom is larger. The smaller switch lowers the headroom at ss_cold by 1.0 mV on the schematic (165.4 mV at W 35 um), so the extracted pixel's 78.8 mV should become about 78 mV. In the runs' count.dat the first COL step is 0.61, 0.63 and 0.58 of the median at tt, ss_cold and ff_hot, against 0.50, 0.51 and 0.48 with the W 35 um switch.

## Attempts

Each size was put into the follower, the other pixels and the SEL row loads together, with COL on the inner diffusion for even nf and the diffusion areas of 0.29 um strips, as drawn. The W 35 um row keeps the schematic's earlier areas. Schematic, same command as above.

| Select switch | settle_ns tt, ss_cold, ff_hot | long_settle_ns | INL tt, ss_cold, ff_hot | Counted, first 20 at ff_hot | Read noise at ff_hot |
|---|---|---|---|---|---|
| W 35, nf 7 | 1320, 1336, 1360 | 1668, 1641, 1561 | 0.96, 0.84, 1.09% | 127, 19 | 0.26 mV |
| W 20, nf 4 | 933, 921, 990 | 1164, 1117, 1170 | 1.25, 1.06, 1.42% | 128, 20 | 0.27 mV |
| W 14, nf 2 | 828, 811, 887 | 1029, 980, 1057 | 1.51, 1.35, 1.64% | 128, 20 | 0.27 mV |
| W 14, nf 4 | 825, 809, 884 | 1027, 978, 1052 | 1.73, 1.54, 1.87% | 128, 20 | |
| W 12, nf 2 | 792, 774, 851 | 983, 934, 1018 | 1.75, 1.55, 1.93% | 128, 20 | 0.27 mV |
| W 10, nf 2 | 755, 735, 814 | 937, 888, 979 | 2.11, 1.83, 2.36% | 128, 20 | 0.28 mV |

INL sets the smallest switch. Near the reset level Msel's gate and Msf's gate are both at VDD, so Msel is close to saturation whatever its size, and its drop falls as STORE falls. A narrower switch drops more, and the COL steps of the first counts shrink. W 10 um misses the INL row at tt and ff_hot, and W 12 um meets it at ff_hot by 0.07%. Four fingers of 3.5 um with the same COL diffusion gave the same wake but 0.2% more INL than two of 7 um, so the finger width's model bin counts too (count and wake only).

## The drawn switch

The switch is drawn as W 16 um in two 8 um fingers across the top of the cell, with COL on the inner region and SEL on metal 3. W 14 um was drawn first. On the extracted pixel it left the array bench's 16-count pixel 1.02 counts low at ff_hot, against the array row's 1 count, because the first counts near the reset level come out small (`signoff sim signoff/array.toml array --corner ff_hot --samples 0`). W 16 um brought that to 0.91 counts. Extracted figures of the two drawings, same commands as above:

| Switch | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| W 14 um | settle_ns | 800 | | 855 |
| W 14 um | long_settle_ns | 989 | | 1010 |
| W 14 um | INL | | 1.19% | 1.51% |
| W 14 um | array count error | 0.96 | | 1.02 |
| W 16 um | settle_ns | | | 890 |
| W 16 um | long_settle_ns | | | 1049 |
| W 16 um | INL | 1.24% | | |
| W 16 um | array count error | | | 0.91 |

The README gives the sign-off run's figures at every corner.

## Where the row stands

The readout sequence meets the 1 us row with the W 16 um switch, with about 11% of margin at ff_hot. The aim of 500 ns, twice the margin that the design review asks for in finding 24, is out of reach with the select switch alone. With the other pixels' switches shrunk to W 0.42 um, which leaves the column with its wire and the pixels' COL wiring only, the sequence still took 596, 570 and 660 ns on the schematic of the W 35 um drawing. The 2 pF column and the pixels' own COL wiring (6.2 fF a pixel in the final drawing, 1.6 pF over the column) then set it, so a lighter column needs less COL wiring a pixel or a faster column source at release, which belongs to the column cell.

After a settled power-down COL starts higher, because the selected follower has carried it up while the column source was off, and the sequence then takes just over 1 us on the bench's column of 2 pF of wire plus the 256 pixels' own COL load (the table at the top), which is heavier than the 2 pF column of the operating conditions. The project row wake_after_settled_powerdown holds that case to 1 us and is missed (pending list). Ways out are a small keeper current on COL in power-down, which costs about 1 nA a pixel of the power-down budget for 0.2 uA a column, or a column source that starts with more current. Both belong to the column cell, which is not drawn yet.
