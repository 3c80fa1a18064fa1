# Noatally photon-counting pixel

Noatally is an analog photon-counting pixel for SPAD image sensors on SKY130. Each avalanche fires a one-shot, which steers a continuously running, cascoded current sink into the storage node for about 20 ns. That removes one charge packet of about 0.8 fC from a 200 fF MIM capacitor reset to VDD, a step of about 4 mV, and 128 counts span about 0.5 V. A source follower with a select switch reads the storage node onto the column, which a 5 uA current source with power-down loads. An injection transistor pulls the SPAD node down as an avalanche does, so a burst of injected pulses from the burst generator measures every pixel's gain on the tester.

The packet is ratiometric. The one-shot's width is set by the current I_PW discharging the MIM delay capacitor C_D, and the steered current is I_DIS, so Q = (I_DIS / I_PW) C_D dV, where dV is the delay node's swing to the threshold stage's trip. The array bias generator derives VPW and VDIS from one reference current, so the step depends on a current ratio and a capacitor rather than on the absolute current or the mobility.

## Block diagram

```
        VQ
        |
 VQB -[Mq]                            VDD      RST_N -[Mrst]- VDD
        |                              |                |
 SPAD --+--[Mcl]-- DET --[detector]--[sharp]--[latch, starved delay]--> PULSE, PULSE_B
   |    |  gate VDD    restorer           VPW, C_D
 VNEG  [Minj] INJ                                        STORE --+-- C_S 200 fF -- VSS
        |                                                         |
       VSS        PULSE_B -> [Mcas_vdd] -- VDD                    |
                  PULSE   -> [Mcas_store] ------------------------+
                        both on TAIL = drain of [Mdis] (VDIS)

 STORE -> [Msf] -> [Msel, SEL] -> COL --+-- 2 pF column
                                        +-- [colload: PD, VBN]

 TEST_EN, COUNT[7:0] -> [burst, 100 MHz] -> INJ of a row, BUSY
```

| Block | Source | Function |
|---|---|---|
| frontend | cells/frontend.spice | Passive quench (Mq, 5 V PMOS), native 5 V clamp (Mcl) to DET, injection device (Minj) |
| oneshot | cells/oneshot.spice | Detector with restorer, sharp stage, latch and starved delay on C_D |
| sink | cells/sink.spice | Mdis and the two steering cascodes with their gate drivers on VCAS |
| storage | cells/storage.spice | C_S and the thick-oxide reset PMOS |
| follower | cells/follower.spice | nfet_01v8_lvt source follower and select switch |
| colload | cells/colload.spice | 5 uA column current source with power-down, one a column |
| burst | rtl/burst.sv | Injection burst generator, sky130_fd_sc_hd |

The pixel is drawn as one cell (layout/pixel.py, doc/layout.md) of 22.0 um by 21.0 um.

![Pixel layout](pixel_layout.png)

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VQ | supply | equal to VDD | quench supply |
| SPAD | analog | VQ - 1.2 V to VQ | SPAD cathode; the anodes sit at VNEG, 1.2 V of excess bias below breakdown |
| VQB | bias | about 1.1 V below VQ | quench current near 10 uA |
| VPW, VDIS | bias | NMOS gate levels | from one reference, I_DIS / I_PW = 1/42.5 (40 nA and 1.7 uA) |
| VCAS | bias | about 1.0 to 1.5 V | cascode gate high level, at a replica of the STORE-side cascode |
| INJ | logic in, row line | 1.8 V | from the burst generator through a row driver |
| RST_N | logic in, row line | 1.8 V | resets STORE to VDD while low |
| SEL | logic in, row line | 1.8 V | puts the follower on COL while high |
| COL | analog out, column line | about 0.35 to 1.5 V | shared by the 256 pixels of a column |
| PD, VBN | column logic in, bias | 1.8 V, NMOS gate level | PD high powers the column source down; the pixel keeps counting |

### Burst generator

| Port | Dir | Width | Notes |
|---|---|---|---|
| clk | in | 1 | 100 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| test_en | in | 1 | from the tester, through a two-flop synchroniser |
| count | in | 8 | pulses in a burst, sampled when the burst starts |
| inj | out | 1 | registered, one clock a pulse, 16 clocks apart |
| busy | out | 1 | high from the start of a burst until 16 clocks after its last pulse |

A burst starts 4 clocks after TEST_EN rises, and only if TEST_EN was seen low since reset, so a reset or power-up with TEST_EN held high fires nothing. COUNT = 0 fires nothing and leaves BUSY low. TEST_EN falling stops a burst within 3 clocks, and INJ stays low.

For co-simulation in ngspice through d_cosim, rtl/burst.sv also holds the wrapper burst_cosim, with one input vector (clk, rst_n, test_en, count[7:0]) and one output vector (inj, busy). Drive the wrapper's inputs with no unknown level, for example the clock from d_osc and the other inputs through adc_bridge with in_low equal to in_high. An unknown level on the clock between 0 and 1 counts as a second rising edge, and the pulses of a burst then come 8 clocks apart instead of 16.

The generator has 17 flip-flops. Through the stock OpenROAD flow with sky130_fd_sc_hd at 100 MHz and a 5% derate on cells and wires, its worst setup slack is 3.05 ns (ss, -40 C, 1.60 V) and its worst hold slack 0.17 ns (ff, -40 C, 1.95 V), with no detailed-routing violation (CI run of b52ca09, `python3 flow/run.py`; the same figures as in the run of ed186a9). Its testbench around the pixel model and its reset test in Icarus found no failure and no unknown output in the same run.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD = VQ | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| SPAD excess bias | | 1.2 | | V |
| Column capacitance | | 2 | | pF |
| Column source current | | 5 | | uA |
| Burst generator clock | | 100 | | MHz |

The process corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). The README lists what the array bias generator must provide.

## Readout

The select edge moves STORE by 10 to 15 mV through the follower's gate-source capacitance, with no loss of charge, so a frame is read as a difference within one select window: raise SEL, wait for COL to settle, read COL, pulse RST_N low, wait and read COL again. The difference is the count times the gain plus an offset of 1.1 to 1.4 counts, because the reset inside the window removes the select edge's settled kick from the second sample only, and the tester's per-pixel offset takes it out. After SEL rises COL climbs from the column source's floor, so the tester waits 1 us before each reading.

## Array

The pixel abuts into an array of 256 by 256 at its 22.0 um by 21.0 um pitch. SEL and INJ run along each row on metal 3 and RST_N on metal 1, and COL and the bias lines run down each column on metal 2, so no line crosses a neighbour's. VDD and VSS form a mesh of 8.4 um metal 5 columns and metal 4 rows in every pixel, which the chip's supply ring feeds from all four sides. doc/layout.md gives every line's layer, width, resistance and capacitance, and the README lists what the array's periphery and bias generator must provide.

![The 2 by 2 array's metals](array_layout.png)

## Electrical characteristics

Every figure below comes from the clean-clone CI run of revision b52ca09 (`.ci/run`: `signoff run` of signoff/array.toml and signoff/pixel.toml, both SIGNOFF PASS, and of signoff/noatally.toml, whose one failure off the pending list was the planted oversize C_D, now a listed miss) unless the row says otherwise. The column From gives the netlist: x is the extracted pixel, s a schematic (the rearm bench runs the front end, one-shot, sink and storage on their own, and the read-noise estimate the selected follower and column source on the other pixels' lumped COL load), m the model. Limits are the specification's, or the project's own where marked (p). The plots are drawn by doc/plots.py (`make plots`) from the run folders of that run and of `make datasheet-sweeps` on the same clone, and the layout plots by layout/plot.py.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| Step at the storage node | packet bench, four avalanches after reset | 4.05 | 4.02 | 4.32 | 3.8 to 4.2 at tt | mV | x |
| Gain at COL | count bench, median step | 3.53 | 3.49 | 3.77 | | mV per count | x |
| COL after reset (offset) | packet bench, SEL high | 1.088 | 0.867 | 1.311 | | V | x |
| COL swing over 128 counts | count bench | 445 | 441 | 474 | | mV | x |
| Lowest COL, 128 counts | count bench | 0.642 | 0.425 | 0.835 | 0.40 (p) | V | x |
| INL over 0 to 128 counts | count bench | 1.24 | 1.07 | 1.38 | 2 | % of full scale | x |
| Step near full scale against near reset | count bench | 0.31 | 0.32 | 0.43 | 1 (p) | % | x |
| Step spread, sigma over mean | packet bench, 30 mismatch samples | 2.74 | | | 4 (stretch 2) | % | x |
| Injected against photon step, far pixel of a row | inject bench, 16 of each | 2.83 | 2.58 | 2.70 | 3 | % | x |
| Injected against photon step, near pixel of a row | inject bench | 2.33 | 2.67 | 2.72 | 3 (p) | % | x |
| SPAD re-arm after an avalanche | rearm bench | 18.1 | 20.4 | 17.0 | 50 | ns | s |
| Step 3 ns or more after re-arm, against 100 ns after | spacing bench | 1.51 | 2.06 | 0.70 | 3 (p) | % | x |
| COL within 2 mV after PD release, readout sequence | wake bench, 1 us of power-down, column of 2 pF of wire plus the 256 pixels' own COL load | 840 | 825 | 895 | 1000 | ns | x |
| The same after a settled power-down | wake bench, same column | 1040 | 994 | 1056 | 1000 (p), missed | ns | x |
| First step 1 us after PD release, against the column on throughout | wake bench | 0.02 | 0.02 | 0.02 | 3 (p) | % | x |
| Droop over 100 us, worst of reset and full scale | hold bench | | | 3.38 | 4 at ff_hot | mV | x |
| Average supply current, 1 Mcount/s, 10% readout | power bench | 0.983 | | 1.091 | 1.2 at tt | uA | x |
| Power-down current | power bench, PD high | 39.8 | | 42.2 | 50 at ff_hot | nA | x |
| Power-down current with the bias generator's share | power bench, 65,536 pixels | 44.7 | | 47.2 | 50 at ff_hot (p) | nA | x |
| Read noise, estimate from .noise and kT/C | two samples and two resets, column of 2 pF of wire (lumped at COL) plus the 256 pixels' own COL load, kT/C at C_S = 200 fF at every corner | 0.25 | 0.23 | 0.27 | 0.5 (stretch) | mV rms | s |
| Model against transistors, settled COL after 128 counts | model bench | 0.09 | 0.02 | 0.02 | 5 | mV | m, x |
| Count read from each pixel of the 2 by 2 array, worst error | array bench | 0.85 | 0.79 | 0.90 | 1 (p) | count | x (array) |
| Worst supply drop in the mesh, every pixel at 1 Mcount/s | mesh bench | 0.20 | 0.16 | 0.26 | 2 (p) | mV | x, mesh |
| The same at 10 Mcount/s | mesh bench | 1.71 | 1.37 | 2.22 | | mV | x, mesh |
| SEL at the far pixel of a row within 95% | rowlines bench | 5.0 | 5.4 | 5.0 | 30 (p) | ns | s (lines) |
| RST_N at the far pixel of a row within 5% of VSS | rowlines bench | 15.9 | 18.8 | 13.7 | 20 (p) | ns | s (lines) |
| Cell size | layout/pixel.py | 22.0 by 21.0 (465 um2) | | | | um | layout |

The power-down current is mostly the sink's own 40 nA, which runs on so that the pixel keeps counting while PD is high. ngspice puts its minimum conductance (1 pS) across every junction. The model bench's fit at tt finds 1.74 pA leaving STORE at the reset level, about what that conductance alone draws at 1.8 V, so the droop figure is somewhat pessimistic.

![Count staircase and INL](count.png)

![Storage droop at ff_hot](droop.png)

![COL after power-down release on the readout sequence, column of 2 pF of wire plus the 256 pixels' own COL load](wake.png)

## Gain and offset before calibration

The gain at the storage node is the step per count. Over the three corners it runs from 4.02 to 4.32 mV (mean 4.13 mV), and over mismatch its sigma is 2.74% of its 4.04 mV mean at tt (30 samples of the packet bench in the CI run). The follower's gain of about 0.87 takes it to 3.49 to 3.77 mV per count at COL. The offset, COL after reset, follows VDD: 0.867 V at ss_cold, 1.088 V at tt and 1.311 V at ff_hot, with a sigma of 5.8 mV over the same 30 mismatch samples at tt (mean 1.089 V). The in-window double sample adds 1.1 to 1.4 counts to every pixel's offset (see Readout).

The delay threshold sets its trip with an NMOS against a load gated by the pulse, so the step holds over temperature and follows the supply in part. At tt the packet bench (`make datasheet-sweeps` on the clean clone of revision b52ca09, extracted pixel) gave:

| Condition | Step (mV) | COL after reset (V) |
|---|---|---|
| -40 C, 1.8 V | 4.10 | 1.056 |
| 27 C, 1.8 V | 4.05 | 1.088 |
| 105 C, 1.8 V | 3.92 | 1.121 |
| 27 C, 1.62 V | 3.99 | 0.926 |
| 27 C, 1.98 V | 4.23 | 1.252 |

That is about -0.03%/K over temperature and +16%/V over supply, so gain calibration must be made at the operating supply.

![Step over mismatch](step_histogram.png)

![Step over temperature and supply](gain.png)

## Gain calibration

An injected pulse removes the same packet as an avalanche, so the tester measures each pixel's gain with bursts of injected pulses (0, 32, 64, 96 and 128), reading COL 1 us after reset and 1 us after each burst with SEL held high. `python3 -m noatally.calibrate RAW.csv -o TABLE.csv` fits gain (mV per count) and offset per pixel and flags pixels whose gain falls outside 2.8 to 5.6 mV per count or whose worst burst lies more than 2% of the swing off the fitted line. doc/calibration.md gives the procedure, the file formats and the rejections.

After calibration the residual is what a straight line through the bursts leaves of the pixel's own nonlinearity and droop. For a 64 by 64 array of the model with steps drawn at the measured 2.75% spread (`make calibration-array`, model at tt, no read noise), a 100-count exposure converted back with each pixel's own gain and offset is off by 0.097 counts rms (worst 0.160), against 2.77 counts rms (worst 10.5) with one gain and offset for the whole array.

## Behavioural model

rtl/pixel_model.sv is a real-number SystemVerilog model of the pixel from its events to COL. It models the step per event as a linear function of the storage level, the reset level, the step's delay to the end of the pulse, a leakage that depends on the level, the follower's transfer with its curvature near the reset level, the column's settling, and clipping at the sink's and the column source's limits. Its defaults are a typical corner's fit, and a per-pixel gain is set by overriding STEP_MV.

The model bench (`signoff sim signoff/noatally.toml model --corner C`) fits the parameters at each corner from short runs of the extracted pixel (steps near reset and near full scale, the storage leakage at two levels, the follower's DC transfer), runs the model in Icarus for 128 events, runs the transistor count at the same corner, and prints the difference of the settled COL after 128 counts.

The fitted figures of the CI run of b52ca09 (model, fitted to the extracted pixel at each corner):

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| STORE after reset | 1.805 | 1.623 | 1.987 | V |
| Step near reset | 4.054 | 4.029 | 4.334 | mV |
| Step change at full scale | -0.44 | -0.43 | -0.59 | % |
| Step delay after the event | 22.5 | 26.1 | 21.2 | ns |
| Leakage out of STORE, at reset and at full scale | 1.74, 0.73 | 1.38, 0.49 | 3.35, 1.67 | pA |
| Follower gain at the reset level | 0.820 | 0.821 | 0.812 | |
| Column settling time constant, at reset and at full scale | 53, 53 | 48, 48 | 58, 59 | ns |
| Settled COL after 128 counts, model | 0.6397 | 0.4232 | 0.8308 | V |
| Settled COL after 128 counts, transistors | 0.6398 | 0.4232 | 0.8308 | V |
| Difference (limit 5 mV) | 0.09 | 0.02 | 0.02 | mV |

The model's defaults in rtl/pixel_model.sv are still the typical corner's fit of revision ed186a9 (follower gain 0.851, column settling 66 to 70 ns), which the calibration array run uses. The model row fits its parameters anew at every corner, so it does not depend on them.

Before the first count the model's COL is 1.1 to 1.3 mV off the transistors', because the follower's gain falls within 50 mV of the reset level, where the select switch nears saturation.

## Limitations

- Column headroom at the crossing of the slow process, the cold end, low supply and low MIM capacitance: COL's lowest level after 128 counts was 19.9 mV above the column source's 0.35 V compliance in the crossings' run 4 (revision ed186a9, before the array lines), against the 50 mV that the sign-off corners keep. INL there was 0.64% and every count was counted (doc/crossings.md). The crossings were not run again on the array drawing.
- After a settled power-down, the readout sequence (SEL moving from a reset-level pixel to a full-scale pixel of another row as PD is released) takes just over 1 us on a column of 2 pF of wire plus the 256 pixels' own COL load (their select switches and their COL wiring from the extracted pixel), which is heavier than the 2 pF column of the operating conditions (doc/notes/wake-readout-sequence.md). After a short power-down it meets 1 us on the same column.
- The packet moves by about 0.4% a millivolt of the pixel's own VSS against the bias generator's ground. The whole array counting at 10 Mcount/s raises the middle pixels' VSS by 1.4 to 2.2 mV against the edges (mesh bench), so the gain there depends on the scene by up to about 0.9%.
- The step spread is above the 2% stretch goal.
- The array bias generator is not part of this IP. The bench's diode generator holds one bright column within the power-down share, but a VCAS source for the whole array counting photons is not designed, and neither is the step's dependence on many pixels firing within one pulse (design review, finding 30).
- The column load is simulated as a schematic. It is not drawn yet.
- Antenna and density rules were not run on the pixel or the array.
