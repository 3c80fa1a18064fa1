# Noatally

Noatally is an analog photon-counting pixel for SPAD image sensors on SKY130.
Every avalanche fires a one-shot, which steers a continuously running,
cascoded current sink into the storage node for a fixed time. That removes one
charge packet of about 0.8 fC from a 200 fF MIM capacitor reset to VDD, a step
of about 4 mV, and 128 counts span about 0.5 V. A source follower with a
select switch reads the storage node onto the column, which a 5 uA current
source with power-down loads. An injection transistor pulls the SPAD node down
as an avalanche does, so a burst of injected pulses measures each pixel's gain
on the tester.

The packet is ratiometric. The one-shot's width is set by a current I_PW
discharging a MIM delay capacitor C_D, and the steered current is I_DIS, so
Q = (I_DIS / I_PW) C_D dV. The array bias generator derives VPW and VDIS from
one reference current, and the step depends on a current ratio and a
capacitor rather than on the absolute current or the mobility.

## Block diagram

```
        VQ
        |
 VQB -[Mq]                            VDD      RST_N -[Mrst]- VDD
        |                              |                |
 SPAD --+--[Mcl]-- DET --[detector]--[sharp]--[latch, starved delay]--> PULSE, PULSE_B
   |    |  gate VDD    restorer           VPW, C_D 40 fF
 VNEG  [Minj] INJ                                        STORE --+-- C_S 200 fF -- VSS
        |                                                         |
       VSS        PULSE_B -> [Mcas_vdd] -- VDD                    |
                  PULSE   -> [Mcas_store] ------------------------+
                        both on TAIL = drain of [Mdis] (VDIS)

 STORE -> [Msf] -> [Msel, SEL] -> COL --+-- 2 pF column
                                        +-- [colload: PD, VBN]
```

| Cell | File | Function |
|---|---|---|
| frontend | cells/frontend.spice | Passive quench (Mq), native clamp (Mcl) to DET, injection device (Minj) |
| oneshot | cells/oneshot.spice | Detector with restorer, sharp stage, latch and starved delay on C_D |
| sink | cells/sink.spice | Mdis and the two steering cascodes with their gate drivers on VCAS |
| storage | cells/storage.spice | C_S and the thick-oxide reset PMOS |
| follower | cells/follower.spice | Source follower and select switch |
| colload | cells/colload.spice | Column current source with power-down, one per column |
| pixel | cells/pixel.spice | The five pixel blocks wired together |
| array | cells/array.spice | Four pixels in 2 rows and 2 columns, matched against the abutted drawing in LVS |
| burst | rtl/burst.sv | Injection burst generator, through the stock OpenROAD flow (flow/run.py) |
| pixel_model | rtl/pixel_model.sv | Real-number model: step against level, reset level, droop, follower, column settling |
| calibrate | noatally/calibrate.py | The tester's per-pixel gain and offset calibration (doc/calibration.md) |

## Results

![Pixel layout](doc/pixel_layout.png)

The pixel is drawn (doc/layout.md), 22.0 um by 21.0 um (465 um2 in the LVS
report), with DRC clean in the kit's KLayout deck and in Magic's full rules
and LVS matching. The thick-oxide rules diff/tap.22 and diff/tap.23, which
the sign-off's DRC does not report, hold on the pixel and on the 2 by 2 array
(tests/test_layout.py). Its lines run along rows and columns and its supplies form
a mesh, and a 2 by 2 array of abutted pixels is drawn, extracted and matched
in LVS against a schematic whose rows and columns are separate nets.
doc/datasheet.md has the characteristics with their plots.

Every figure below comes from the sign-off runs that `.ci/run` made on a clean
clone of revision b52ca09 with an empty HOME (25 min 48 s): `signoff run
signoff/array.toml` and `signoff run signoff/pixel.toml`, both SIGNOFF PASS,
and `signoff run signoff/noatally.toml`, SIGNOFF FAIL. Its one failure not on
the pending list was the planted oversize C_D, which the supply mesh turns
into a supply short; the next revision lists it as a miss, and the only
commits after it change signoff/pending and documents. A clean-clone run of
74a1da1 then gave SIGNOFF PASS, OPEN (every failure on the pending list) and
PASS for the three configurations, in 14 min 22 s, with the same figures. Every bench that
instantiates the pixel simulates its extracted netlist, so those figures are
extracted (marked x). The rearm bench instantiates the front end, one-shot,
sink and storage on their own and runs on their schematics (s), and the
read-noise estimate simulates the selected follower and the column load on
their schematics (s), on the wake row's column (below) with its wire lumped
at COL, and takes kT/C at C_S = 200 fF at every corner. The model row
compares the model (m), fitted at each corner to runs of the
extracted pixel, with an extracted 128-event count. signoff labels the
netlist of every row of the models configuration "schematic", but the inl
figures there equal those of the pixel configuration, which names the layout.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| INL over 0 to 128 counts | 2% of full scale | 1.24% | 1.07% | 1.38% | x | met |
| Counted (0.5 to 1.5 median steps) | 128 of 128 | 128 | 128 | 128 | x | met |
| Step at the storage node | 3.8 to 4.2 mV at tt | 4.05 mV | | | x | met |
| Step spread, sigma/mean, 30 samples | 4% (stretch 2%) | 2.74% | | | x | met, stretch missed |
| Injected against photon step, far pixel of a drawn row | 3% | 2.83% | 2.58% | 2.70% | x | met |
| Re-arm | 50 ns | 18.1 ns | 20.4 ns | 17.0 ns | s | met |
| Droop over 100 us, worst of reset and full scale | 4 mV at ff_hot | | | 3.38 mV | x | met |
| Wake, COL within 2 mV after PD release, on the readout sequence, column of 2 pF of wire plus the 256 pixels' own COL load | 1 us | 840 ns | 825 ns | 895 ns | x | met |
| Average supply, 1 Mcount/s, 10% readout | 1.2 uA at tt | 0.983 uA | | | x | met |
| Power-down current | 50 nA at ff_hot | | | 42.2 nA | x | met |
| Model against transistors, settled COL after 128 counts | 5 mV | 0.09 mV | 0.02 mV | 0.02 mV | m, x | met |
| Read noise, estimate from .noise and kT/C at C_S = 200 fF, two samples, same column | 0.5 mV (stretch) | 0.25 mV | 0.23 mV | 0.27 mV | s | met |

The wake row runs the readout sequence of a column of 256 pixels: a pixel at
the reset level is read, the column source is powered down for 1 us, and PD
is released as SEL moves through the drawn row lines to a pixel at full
scale in another row, with the column's other pixels on the drawn COL line.
Its column is 2 pF of wire spread along the drawn COL line plus the 256
pixels' own COL load (their select switches and their COL wiring from the
extracted pixel), which is heavier than the 2 pF column of the operating
conditions. The settled-power-down row below assumes the same column, and
so does the read-noise estimate, with the 2 pF lumped at COL.

The burst generator (rtl/burst.sv) runs in Icarus and through the stock
OpenROAD flow, at one corner as its rows set:

| Row | Limit | Figure | From |
|---|---|---|---|
| Testbench failures around the model | 0 | 0 | RTL and model in Icarus |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus |
| Setup slack at 100 MHz, 5% derate | 0 ns or more | 3.05 ns (ss, -40 C, 1.60 V) | routed, extracted parasitics |
| Hold slack, 5% derate | 0 ns or more | 0.17 ns (ff, -40 C, 1.95 V) | routed, extracted parasitics |
| Detailed-routing violations | 0 | 0 | routed |

The project's own rows, from the design review:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Packet charge at zero pulse width | 10% of the packet | 2.05% | 3.31% | 0.10% | met |
| Step near full scale against near reset | 1% | 0.31% | 0.32% | 0.43% | met |
| Step 160 ns against 100 ns after the last event | 1% at ff_hot | | | 0.01% | met |
| Step 3 ns or more after re-arm, against 100 ns after | 3% | 1.51% | 2.06% | 0.70% | met |
| Step 12 ns or more after re-arm, against 100 ns after | 1% | 0.20% | 0.36% | 0.19% | met |
| One pulse per avalanche | 1 | 1 | 1 | 1 | met |
| Step window | 2.8 to 5.6 mV | 4.05 mV | 4.02 mV | 4.32 mV | met |
| Far pixel of a bright column against a dark one, drawn VCAS line and supply mesh | 1% | 0.32% | 0.28% | 0.87% | met |
| COL above the column source's 0.35 V compliance | 50 mV | 292 mV | 74.5 mV | 485 mV | met |
| First 20 counts after reset counted | 20 | 20 | 20 | 20 | met |
| First step 1 us after PD release, against the column on throughout | 3% | 0.02% | 0.02% | 0.02% | met |
| Mean step while PD is high | 3.2 to 4.8 mV | 3.99 mV | | 4.27 mV | met |
| Wake on the readout sequence after a settled power-down, column of 2 pF of wire plus the 256 pixels' own COL load | 1 us | 1040 ns | 994 ns | 1056 ns | missed, pending |
| Injected against photon step, near pixel of a drawn row | 3% | 2.33% | 2.67% | 2.72% | met |
| Power-down current plus the bias generator's share | 50 nA at ff_hot | | | 47.2 nA | met |
| SEL at the far pixel of a row within 95% | 30 ns | 5.0 ns | 5.4 ns | 5.0 ns | met |
| RST_N at the far pixel of a row within 5% of VSS | 20 ns | 15.9 ns | 18.8 ns | 13.7 ns | met |
| Worst supply drop or rise in the mesh, every pixel at 1 Mcount/s | 2 mV | 0.20 mV | 0.16 mV | 0.26 mV | met |
| Count read from each pixel of the 2 by 2 array, worst error | 1 count | 0.85 | 0.79 | 0.90 | met |

The mesh bench also prints the whole array at 10 Mcount/s (1.71, 1.37 and
2.22 mV) and a bright column at that rate among dark ones (0.07 mV at
ff_hot). The power bench gives the bench generator's static current as
323.7 uA at tt and 326.8 uA at ff_hot, 4.94 and 4.99 nA a pixel. The array
row is judged on the extracted 2 by 2 array, whose pixels count 0, 16, 40
and 64 avalanches and are read through their own SEL onto their own COL; the
offset comes from the dark pixel and the step from the 64-count pixel, as
the tester's calibration does with its bursts.

Four of the five planted faults are caught in the same runs: STORE on the
routing plate fails LVS in the pixel configuration, SEL drawn along the
column again fails LVS in the array configuration (SEL0 and SEL1 shorted),
C_D drawn at half its area fails the step at tt, and a 3-bit spacing counter
in the burst generator fails its testbench. C_D drawn oversize is a listed
miss: the supply mesh drawn under C_D turns it into a supply short, so its
step window run cannot extract the pixel
(doc/notes/fault-oversize-delay-capacitor.md). The half-area C_D also moves
the model's fitted figures: on a clean clone of ed186a9 with its patch
applied, `signoff sim signoff/noatally.toml model --corner tt --samples 0`
fitted a step of 3.12 mV near reset (4.01 mV without it), a step delay of
17.5 ns (22.1 ns) and a full scale of 407 mV (521 mV), while the model still
agreed with the transistors (0.06 mV), since it is fitted to the same
circuit. That run was not repeated on the array drawing. The crossings of
the supply, temperature and passive ranges are in doc/crossings.md (outside
CI, last run on ed186a9), and the tester's calibration of a 64 by 64 array of
the model is in doc/calibration.md.

Every row that is not met, and every part not built yet, stands in
signoff/pending with its reason; a stretch row that is missed is printed there
too.

## Array requirements

The pixel abuts into an array of 256 by 256 at its 22.0 um by 21.0 um pitch,
so a row line is 5632 um and a column line 5376 um long. doc/layout.md gives
every line's layer, width, resistance and capacitance. The array's periphery
and bias generator are not part of the IP. The bench's generator
(benches/biasgen.spice) and row drivers show one way to build them, and the
figures above assume the following.

- VDD and VSS are a mesh of metal 5 columns (8.4 um in every pixel) and
  metal 4 rows, which the chip's supply ring feeds from all four sides of the
  array.
- SEL, RST_N and INJ are driven at one end of each row. The rowlines bench
  uses eight sky130_fd_sc_hd__buf_16 in parallel on SEL and one on RST_N, the
  wake bench a single buf_16 on each SEL, and the inject bench four on INJ.
- Every bias line runs down its own column from a bus along the array's
  edge, so a row-wide INJ burst loads each column line with one pixel, as a
  photon does. The buses carry 1 nF of MIM decoupling on VCAS and VPW and
  100 pF on VQB and VDIS. A bias line along a row is not allowed.
- VDIS and VPW come from one reference current, with I_DIS / I_PW = 1/42.5
  (40 nA and 1.7 uA). Diode replicas of Mdis (W 0.6, L 20) and of the
  one-shot's VPW device (W 3, L 4) set the two gate levels. Neither line is
  switched in power-down, since the running sink fits inside the power-down
  limit and the pixel counts on. Both are referred to the generator's ground,
  so the packet moves by about 0.4% a millivolt of the pixel's own VSS
  against that ground.
- VCAS sits at a thick-oxide cascode replica (W 0.84, L 3, 40 nA) stacked on
  a diode that puts the sink's tail node between 0.27 V and 0.44 V. The
  cascode gates draw 23 to 33 fC from VCAS at every event over the corners,
  so a column whose every pixel counts at 10 Mcount/s draws 59 to 86 uA from
  its 1 um VCAS line. The bench's generator runs its VCAS branch at 289 uA.
  A source that carries the whole array counting (1.5 to 2.2 mA at 1 Mcount/s
  in every pixel) within the static share below is not designed (pending
  row array_vcas_source).
- The whole generator may draw 328 uA of static current, 5 nA a pixel, which
  the power-down row holds together with the pixel's own current. The
  bench's generator draws about 324 uA at tt and 327 uA at ff_hot.
- VBN comes from replicas of the column source's own stack at 5 uA each.
  PD acts on the column source only. The pixel has no standby input.

## Readout

The select edge moves STORE by 10 to 15 mV through the follower's gate-source
capacitance, with no loss of charge. Read COL with SEL held high, pulse RST_N,
and read COL again in the same select window. The difference is the count
times the step plus an offset of 1.1 to 1.4 counts over the corners, because
the reset inside the window removes the select edge's settled kick from the
second sample only. The tester's calibration takes the offset out with the
rest of each pixel's offset.

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VQ | supply | equal to VDD | quench supply |
| SPAD | analog | VQ - 1.2 V to VQ | SPAD cathode |
| VQB | bias | about 1.1 V below VQ | quench current near 10 uA |
| VPW, VDIS | bias | NMOS gate levels | from one reference, I_DIS / I_PW = 1/42.5 |
| VCAS | bias | about 1.2 V at tt | cascode gate high level |
| INJ | logic in, row line | 1.8 V | from the burst generator through a row driver |
| RST_N, SEL | logic in, row lines | 1.8 V | RST_N resets while low; SEL puts the follower on COL |
| COL | analog out, column line | about 0.5 to 1.5 V | |
| PD, VBN | column logic in, bias | | PD high powers the column source down |

PD acts on the column source only, and the pixel keeps counting while PD is
high. Its power-down current is the running sink (40 nA) and leakage.

## Set-up and use

The project needs the `signoff` command, which is installed on the machine and
is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is
signed off. It also needs ngspice, Icarus Verilog, Magic, netgen, KLayout and its
Python module (the Python at $PYTHON_EXE), Yosys and OpenROAD with the stock
OpenROAD flow under $FLOW_HOME, Python 3 with pip, make and the sky130A kit
under PDK_ROOT. The flow script leaves out the stock flow's `make lvs`, which
fails as installed (KLayout stops on a pin-count mismatch in the platform's
netlist).

On a fresh machine, one command runs the main job, the pixel's count bench at
tt, and prints its figures:

    make count

and one runs the tests:

    make test

Both install the Python packages that they need. `make bench BENCH=hold
CORNER=ff_hot` runs any bench at one corner, and `make signoff` runs the whole
sign-off (CI runs `.ci/run`, which runs the tests, draws the pixel with
`make layout`, then runs `signoff run` on each configuration in signoff/ and
prints signoff/pending). `make layout` writes build/gds/pixel.gds and the
abutted 2 by 2 array, build/gds/array.gds, which signoff/array.toml checks.
`make crossings` runs the crossings of the ranges outside CI, and `make plot`
redraws doc/pixel_layout.png and doc/array_layout.png from the layout.
`make logic`, `make flow` and `make model CORNER=ss_cold` run the burst
generator's testbench, its OpenROAD flow and the model's fit at one corner.
Outside CI, `make calibration-array` calibrates a 64 by 64 array of the model
as the tester would (doc/calibration.md), and `make datasheet-sweeps plots`
redraws the datasheet's plots from the last `make signoff` run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| benches | ngspice decks, the SPAD bench model, the array bias generator, the INJ driver, the model's decks, and the Icarus testbenches of the burst generator and the calibration array |
| layout | the klayout.db script that draws the pixel and its 2 by 2 array, and its plot generator |
| rtl | the burst generator and the real-number pixel model |
| flow | the stock OpenROAD flow script of the burst generator, its configuration and constraints |
| noatally | measurement code (step, INL, settling) used by the benches, the model's fit, the logic bench's runner and the gain calibration |
| tests | pytest cases on synthetic waveforms in tests/cases, the thick-oxide layout rules on the drawn pixel and array, planted faults in tests/faults |
| sweeps | the crossings configuration and the calibration array run, outside CI |
| signoff | the sign-off configurations (models, the drawn pixel and the drawn 2 by 2 array), their locked limits and the pending list |
| doc | datasheet, calibration procedure, design review table, layout, crossings, design notes, the datasheet's plots (written by doc/plots.py) and the layout plot (written by layout/plot.py) |
