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
| INJ | logic in | 1.8 V | from the burst generator through a row driver |
| RST_N | logic in | 1.8 V | resets STORE to VDD while low |
| SEL | logic in | 1.8 V | puts the follower on COL while high |
| COL | analog out | about 0.35 to 1.5 V | column line, shared by 256 pixels |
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

The select edge moves STORE by 10 to 15 mV through the follower's gate-source capacitance, with no loss of charge, so a frame is read as a difference within one select window: raise SEL, wait for COL to settle, read COL, pulse RST_N low, wait and read COL again. The difference is the count times the gain. COL settles after a change of STORE with a time constant of 63 to 73 ns over the corners (2 pF column, 5 uA source), and after SEL rises it climbs from the column source's floor, so the tester waits 1 us before each reading.
