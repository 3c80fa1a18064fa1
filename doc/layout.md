# Pixel layout

The pixel is drawn by layout/pixel.py with klayout.db as one cell, `pixel`, in
build/gds/pixel.gds (`make layout`). The script draws its own transistors as
diffusion strips, with the layers and enclosures that Magic's own device
generators use, so that Magic's extraction recognises every device kind. All
devices stand in one table at the top of the script (name, kind, W, L,
fingers, nets), taken from cells/*.spice. A resize there moves the drawn
device, and the strips and routes that refer to it follow. The GDS is never
committed, and doc/pixel_layout.png is written from it by layout/plot.py
(`make plot`).

![Pixel layout](pixel_layout.png)

## Floorplan

The cell is 22.0 um by 21.0 um (462 um2; 465 um2 in the LVS report, which
counts the shapes past the boundary), against an aim of 20 um by 20 um. Its
lines, the supply mesh included, fit the landed pitch, so the array lines
did not grow it.
Mdis has a 20 um channel, so one side of the cell is at least 20.9 um with its
contacts. We put it, with its dummies, along the left edge with its channel
running up the cell.

- Left edge: Mdis and its two dummies, channels along y, TAIL at the top and
  its source at the bottom, tied to the VSS rail in li.
- Top left: the steering cascodes with their dummies, the reset device in its
  own thick-oxide n-well on VDD, and the storage node's corner, where the
  cascode drain, the reset drain and the follower gate meet.
- Top middle: the source follower, and above it the select switch's two
  8 um fingers, which run across the cell to x 20.4 um.
- Middle: the cascode gate drivers in their n-well on VCAS, then the one-shot's
  delay, latch and output stages as a p row over an n row, with every p and n
  gate pair lined up across one channel. XMclear sits at the left end of the n
  row beside the delay switch, sharing its starve node in li.
- Delay threshold: XMthr_n (W 0.42, L 4) stands with its channel along y in
  the gap between the VCAS well and the one-shot's well. Its load XMthr_p
  (W 0.42, L 6) lies along the top of the p row, where the well tap ran
  before. The load's gate is joined in poly to XMbusy_pb's gate, which is
  also on pulse_n, and its drain reaches timeout through a contact on
  XMtb_p's gate above that device. timeout runs on the channel's bottom li
  track, three tracks from hit_b (see Trip moved by hit_b on the extracted
  pixel). The tap is kept at either end of the load, and the p row's sources
  under the load reach the VDD rail through their own vias or an li strip
  between the row and the load. The well rises over the load only from
  x 12.42 um, which keeps it 2 um from the reset device's thick-oxide well.
- Bottom: the VPW device with its dummies, the detector, sharpener and
  restorer in their own n-well, and the thick-oxide frontend (injection
  device, clamp, detector NMOS and the quench PMOS in its n-well on VQ).
- C_S covers the top right quarter over the follower and part of the
  one-shot, and C_D (2.82 um square) sits 1.5 um below it over the one-shot's
  latch.

Two thick-oxide areas hold the 5 V devices. The thick-oxide n-wells (VQ and
the reset device's VDD well) stand at least 2 um from every other well, as
Magic's rules require. Each HVI edge lies at least 0.18 um from the diffusion
and taps that it holds (diff/tap.22) and from those outside it
(diff/tap.23): the p taps under the bottom and top rails and across the middle
of the cell, and the source follower beside the reset device's area. The clamp
sits 0.365 um under the middle p tap, which leaves room for the HVI edge
between its diffusion and the tap.

## Matching

- The two steering cascodes (W 0.84, L 3) lie one above the other with their
  sources (TAIL) on the left, so both conduct in the same direction. A dummy of
  the same size lies above and below the pair, every gap is 0.78 um, and every
  gate contact sits below its device.
- Mdis (W 0.6, L 20) and the VPW device (W 3, L 4) both have their channels
  along y. Each has a dummy on either side at the same gap of 0.78 um: W 0.45,
  L 20 beside Mdis (the kit's 0.42/20 model bin fails at ss, see the note on
  the Mdis dummies) and W 0.42, L 4 beside the VPW device.
- Dummies have every terminal on VSS, so LVS drops them. Their gate contacts
  sit beside their tied ends.
- C_D and C_S are cap_mim_m3_1 on one metal 3 plate, 1.5 um apart, which
  keeps the two bottom plates 1.2 um apart as the kit's deck requires.

## Storage node and shielding

C_S (W = L = 9.85 um) has its metal 3 plate, the one that faces the routing,
on VSS. STORE is the capm top plate, reached through a column of via3 from a
metal 4 strap. STORE joins the cascode drain and the reset drain on metal 1,
rises on metal 2 to the follower gate and to a metal 3 and metal 4 drop beside
C_S, and reaches the strap on metal 4. The metal 3 plate runs on under that
metal 4 run, so the plate lies between STORE and everything below it.

No node that switches at each event runs over, under or beside STORE's plate
or wire without VSS between them:

- The metal 3 plate on VSS lies under C_S and under STORE's metal 4 run.
- A metal 4 strip on VSS covers the gap between C_S and C_D, and between C_S
  and C_D's metal 4 run to its drop.
- A metal 1 strip on VSS lies between the PULSE and PULSE_B runs and the
  follower gate. It cut PULSE_B's extracted coupling to STORE from 0.055 fF
  to 0.006 fF.
- STORE's neighbours on metals 1 and 2 are VDD and RST_N, which do not switch
  at an event. The cascode gate lines, the one-shot and the frontend stay at
  least 1 um away.

Extracted coupling from STORE to the nodes that switch at each event, on the
first drawing, before XMclear was added
(`signoff extract signoff/pixel.toml pixel`, the `Cw` lines of
build/extracted/pixel.spice):

| Node | Coupling to STORE |
|---|---|
| GATE_STORE (the cascode's own gate, beside its drain contact) | 0.058 fF |
| GATE_VDD | 0.022 fF |
| delay | 0.014 fF |
| TAIL | 0.014 fF |
| PULSE_B | 0.006 fF |
| PULSE | 0.006 fF |
| hit_b, busy, timeout | 0.003 fF or less each |

Each of these nodes returns to its level after the event, so none leaves a net
charge on STORE. STORE's total wiring was 3.8 fF, 2.6 fF of it to VSS, on the first drawing, and is 5.1 fF with the metal 5 VSS column over C_S.

## Lines and ports

Every line crosses the cell from edge to edge, so that pixels abut into an
array of 256 by 256 at the drawn pitch (a row is 5632 um and a column
5376 um). Row lines run along x and column lines along y, and no line crosses
the cell in the other direction. SEL and INJ use the band under C_D, where
metal 3 is free from y 0 to 6.1 um, and RST_N keeps its metal 1 track at the
top edge. The column lines stay on metal 2. COL and VQ are 0.5 um wide, since
COL carries the follower's 5 uA to the column source and VQ the SPAD recharge
of the whole column. VCAS is 1 um wide for a bright column's event charge.

| Line | Runs | Layer | Width | Position | R over 256 pixels, tt / ss_cold / ff_hot | C over 256 pixels |
|---|---|---|---|---|---|---|
| SEL | row | metal 3 | 1.5 um | y 3.45 | 176 / 162 / 180 Ohm | 3.2 pF of wiring, plus the select gates |
| INJ | row | metal 3 | 1.0 um | y 1.8 | 266 / 252 / 267 Ohm | 2.4 pF of wiring, plus the Minj gates |
| RST_N | row | metal 1 | 0.14 um | y 20.22 | 6.9 / 8.4 / 5.9 kOhm | 1.2 pF of wiring, plus the reset gates |
| COL | column | metal 2 | 0.5 um | x 17.35 | 1.45 / 1.38 / 1.44 kOhm | 1.6 pF of wiring, plus the select switches |
| VCAS | column | metal 2 | 1.0 um | x 3.3 | 694 / 645 / 711 Ohm | 1.8 pF of wiring |
| VQ | column | metal 2 | 0.5 um | x 18.4 | 1.45 / 1.38 / 1.44 kOhm | 2.2 pF of wiring |
| VPW | column | metal 2 | 0.2 um | x 0.6 | 4.1 / 4.4 / 3.8 kOhm | 1.4 pF of wiring |
| VDIS | column | metal 2 | 0.2 um | x 2.405 | 4.1 / 4.4 / 3.8 kOhm | 2.0 pF of wiring |
| VQB | column | metal 2 | 0.2 um | x 19.96 | 4.1 / 4.4 / 3.8 kOhm | 1.2 pF of wiring |
| VDD | mesh | metal 5 column, metal 4 row | 8.4 um, 1.2 um | x 5.2, y 5.2 | 17.8 / 16.1 / 17.7 Ohm a metal 5 column | |
| VSS | mesh | metal 5 column, metal 4 row | 8.4 um, 1.5 um | x 15.2, y 0.75 | 17.8 / 16.1 / 17.7 Ohm a metal 5 column | |

The resistances are the kit's metal resistors at the drawn width and length
(`signoff sim signoff/noatally.toml lines --corner tt,ss_cold,ff_hot --samples 0`).
Metal 1 is most resistive at ss_cold, where its narrow width loses most to
the kit's width bias. The capacitances are 256 times one extracted pixel's
wiring capacitance on the net, couplings included (`signoff extract
signoff/pixel.toml pixel`, the `Cw` lines of build/extracted/pixel.spice).
The benches build their lines from the same layer, width and length.

The row lines settle inside their budgets (rowlines bench in the sign-off
run of revision b52ca09, eight sky130_fd_sc_hd__buf_16 on SEL and one on
RST_N at the near end):

| Row line, far pixel | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SEL within 95% of its swing | 30 ns | 5.0 ns | 5.4 ns | 5.0 ns |
| RST_N within 5% of VSS | 20 ns | 15.9 ns | 18.8 ns | 13.7 ns |

The select switch (W 16 um, L 0.35 um) lies across the top of the cell as
two 8 um fingers with COL on the inner region, so an unselected pixel puts
2.3 um2 of diffusion and 16 um of gate edge on the column. SEL drops to its
gates on metal 2 at x 12.1 um, and the follower's source joins the two outer
regions on metal 1.

SEL crosses the frontend and the one-shot's input stage on metal 3. Its
largest couplings to nodes that move at an event are 0.59 fF to busy,
0.25 fF to DET and 0.11 fF to the delay node, so a select edge during a
pulse moves the delay node by about 6 mV.

### Supply mesh

VDD and VSS each have an 8.4 um metal 5 column and a metal 4 row in every
pixel, joined by four via4 cuts where they cross, so the abutted cells form a
mesh that the array's ring feeds from all four sides. The metal 4 rows lie in
the band under C_D outside the metal 3 row lines, and each drops through
via3 and via2 to the pixel's own metal 2 supply (VDD at x 10.62 um, y 5.2 um
and VSS at x 1.2 um, y 0.7 um). The VSS column lies over C_S, where it also
shields STORE's strap from above.

The mesh bench (`signoff sim signoff/noatally.toml mesh`) first runs one
extracted pixel at the corner to find its VDD and VSS currents idle, counting
at 1 Mcount/s and selected. It then solves the drawn mesh of the whole array
with every pixel drawing that current and the middle row selected (the
follower's 5 uA in every column), with the kit's metal 4 and metal 5
resistors at the corner. The row supply_mesh_drop holds the worst pixel's
VDD drop or VSS rise within 2 mV at 1 Mcount/s; the same figures at
10 Mcount/s and for one bright column among dark ones are printed. In the
sign-off run of revision b52ca09 the worst pixel moved 0.20, 0.16 and
0.26 mV at tt, ss_cold and ff_hot, 1.71, 1.37 and 2.22 mV at 10 Mcount/s,
and a bright column at 10 Mcount/s moved its own middle pixel by 0.07 mV at
ff_hot.

### Ports

Column pins are labelled at the bottom edge and row pins at the left edge,
each on its line's layer. SPAD is a port on metal 1 for the SPAD's cathode,
which is not drawn (y 5.8, x 15.1 to 20.0). STORE and PULSE carry labels in
the top cell, so benches can probe them even under a layout fault.

## Array

layout/pixel.py also writes build/gds/array.gds, a 2 by 2 array of abutted
pixel instances at the pitch of the boundary layer (pixel (r, c) at
x = 22.0 c um, y = 21.0 r um, row 0 at the bottom), with no routing of its
own. The pixel cell in that file carries no labels, and the array's top cell
names every port once: VDD and VSS, SEL, RST_N and INJ with the row's index
(SEL0, SEL1), the column lines with the column's (COL0, VCAS1), and SPAD,
STORE and PULSE with both (SPAD10 is row 1, column 0). cells/array.spice,
written by hand, is its schematic, with every row's and column's lines as
separate nets. A line drawn the wrong way, or a merge that happens only at
abutment, then shows as an LVS mismatch, which one pixel alone cannot show.
doc/array_layout.png shows the array's metals and the cell boundaries.

## Checks

`signoff run signoff/array.toml` checks the 2 by 2 array: DRC in both
decks, LVS against cells/array.spice, and the array row on the extracted
array, which counts 0, 16, 40 and 64 avalanches into its pixels and reads
each one through its own SEL onto its own COL. The planted fault
tests/faults/sel_along_column.patch draws SEL along the column again, which
one pixel's LVS passes and the array's LVS fails (SEL0 and SEL1 shorted).

`signoff run signoff/pixel.toml` checks the drawn pixel: DRC with the kit's
KLayout deck and Magic's full rules, LVS with Magic and netgen, the extracted
wiring, and the inl row on the extracted pixel at tt, ss_cold and ff_hot. The
README's table of results gives the figures of the last clean-clone run.
Antenna and density rules are not run. The sign-off's DRC does not report the
thick-oxide rules diff/tap.22 and diff/tap.23; tests/test_layout.py measures
them on the pixel and on the 2 by 2 array that the layout script draws, and
`make test` runs it. The column load stays a schematic and
enters the pixel's benches through `[spice] include`, because signoff leaves a
row unmeasured when a listed cell has no layout.

The models configuration (signoff/noatally.toml) lists the pixel with its
layout too, so every bench there that instantiates the pixel simulates the
extraction. The rearm bench instantiates the front end, one-shot, sink and
storage on their own, so it runs on their schematics, which have lost their
estimated wire loads.

The planted layout fault (tests/faults/store_on_routing_plate.patch) puts
STORE on the plate that faces the routing, and LVS catches it. The planted
oversize C_D (tests/faults/delay_capacitor_oversize.patch) now runs into the
metal 4 VDD row under C_D and shorts the supplies, so it stands as a listed
miss until C_D has room to grow.
