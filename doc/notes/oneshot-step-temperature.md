# Step drift with temperature

## Symptom

At the typical process the step fell from 4.50 mV at -40 C to 4.00 mV at 27 C and 3.40 mV at 105 C (-0.19%/K), while the supply moved it much less (3.97 mV at 1.62 V and 4.13 mV at 1.98 V). The largest step, 4.57 mV at ss_cold, sets the column range where the headroom is smallest.

## Cause

The packet is I_DIS times the pulse width, and the width is C_D times the swing of the delay node from VDD down to the threshold stage's trip, divided by I_PW. The current ratio and C_D hold over temperature, so the width's drift is the swing's.

The threshold stage was an inverter with a strong PMOS. In this kit the thin-oxide PMOS needs about 1.1 V of gate drive for 1 uA at W/L 1, against 0.66 V for the NMOS, so the trip sat where the PMOS began to conduct, near VDD less the PMOS threshold. That threshold falls by about 1.5 mV/K, so the swing fell with temperature (1.23 V at -40 C, 1.15 V at 27 C, 1.05 V at 105 C at tt). XMpw's channel charge, taken from C_D when the pulse starts, grows with its overdrive and adds about 0.5 mV/K of the same sign. Resizing the inverter barely helped, because its NMOS is nearly off at the trip:

| Threshold PMOS, NMOS (W/L in um) | Step -40 C / 105 C at tt |
|---|---|
| 2/0.5, 0.5/2 (before) | 1.33 |
| 1/1, 0.5/2 | 1.23 |
| 2/0.5, 1/1 | 1.25 |
| 2/0.5, 2/0.5 | 1.19 |

These ratios were taken before the SPAD model's latch was mended (see SPAD bench model held in a partly latched state), which moves the step at tt by about 0.1%. The trip levels and widths come from the packet bench's decks run again with the delay node, timeout and busy probed.

## Fix

XMthr_n now sets the trip on its own. Its gate stays on the delay node, and the PMOS, a weak W 0.42 um L 3 um device of about 3.8 uA, has its gate on pulse_n, so it loads timeout only during the pulse and draws no current at rest. The trip is then the NMOS gate voltage at that current, which falls with temperature and offsets the channel charge's drift. XMthr_n went from W 0.5 L 2 to W 1 L 1, XMthr_p from W 2 L 0.5 to W 0.42 L 3, and C_D from 3.3 um to 3.4 um square to bring the step at tt back near 4 mV.

The load size sets the balance. A stronger load raises the trip and brings back some of the PMOS's drift, and a weaker one lowers the trip towards the point where XMpw leaves saturation (0.23 V at ss_cold for L 8 um). L 3 um keeps the trip between 0.54 V and 0.67 V at the three corners and at either end of the supply and temperature ranges at tt.

| Step (mV) | Before | After |
|---|---|---|
| tt, -40 C | 4.50 | 3.90 |
| tt, 27 C | 4.00 | 3.96 |
| tt, 105 C | 3.40 | 3.93 |
| tt, VDD = VQ = 1.62 V | 3.97 | 3.61 |
| tt, VDD = VQ = 1.98 V | 4.13 | 4.41 |
| ss_cold | 4.57 | 3.66 |
| ff_hot | 3.57 | 4.41 |

    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at temp=-40,27,105 -j 2
    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at vdd=1.62 --at vq=1.62 -j 2
    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at vdd=1.98 --at vq=1.98 -j 2
    signoff sim signoff/noatally.toml packet --corner ss_cold,ff_hot --samples 0 -j 2

The price is a partial tracking of VDD, about 1.0% of step for each 1% of supply. At the three corners the two drifts oppose each other, but at the crossings of the ranges (slow and cold at 1.98 V, fast and hot at 1.62 V) they add, and the crossings record those cases. The threshold draws about 30 fC from VDD at each event, which the supply row shows as 0.937 uA at tt against 0.908 uA before. The step spread over 30 samples at tt is 3.25%, as before.

## In the drawn pixel

The pixel was first drawn with the inverter threshold, and the schematic followed it until the NMOS-trip threshold could be drawn. It is now drawn with the sizes found again for the 20 ns pulse on the schematic: XMthr_p W 0.42 um L 6 um with its gate on pulse_n (about 1.9 uA at tt), and XMthr_n W 0.42 um L 4 um (W/L 0.1, a trip near 0.7 V on the ramp). We kept L 6 um rather than the first sizing's L 3 um, because the longer load is the one that met every corner and crossing on the schematic with today's pulse, and L 3 um would have needed XMthr_n sized and checked again. Neither length fits beside the delay precharge in the p row, but the top of the p row, where the well tap ran, has room for the 6.6 um strip, so the layout gave no reason to shorten the load (see Pixel layout, Floorplan). C_D is 2.82 um square, which gives 4.00 mV at tt on the extracted pixel.

On the extracted pixel the step at tt moves by 4.6% from -40 C to 105 C (about -0.03%/K, against -0.19%/K with the inverter) and by 5.7% from 1.62 V to 1.98 V:

| Step on the extracted pixel (mV) | Inverter | NMOS trip |
|---|---|---|
| tt, -40 C | | 4.05 |
| tt, 27 C | 3.97 | 4.00 |
| tt, 105 C | | 3.87 |
| tt, VDD = VQ = 1.62 V | | 3.95 |
| tt, VDD = VQ = 1.98 V | | 4.18 |
| ss_cold | 4.44 | 3.98 |
| ff_hot | 3.66 | 4.26 |

    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at temp=-40
    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at temp=105
    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at vdd=1.62 --at vq=1.62
    signoff sim signoff/noatally.toml packet --corner tt --samples 0 --at vdd=1.98 --at vq=1.98
    signoff sim signoff/noatally.toml packet --corner tt --samples 0
    signoff sim signoff/noatally.toml packet --corner ss_cold --samples 0
    signoff sim signoff/noatally.toml packet --corner ff_hot --samples 0

The inverter column is the last clean-clone run of the drawn pixel, where only the three corners were run. The drawn threshold made the trip sensitive to coupling from hit_b, which is recorded in Trip moved by hit_b on the extracted pixel.
