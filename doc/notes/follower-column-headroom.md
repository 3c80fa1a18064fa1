# Column headroom at ss_cold

## Symptom

At ss_cold the count bench put COL's lowest level, at the 128th count, at 0.362 V. That is only 10 to 12 mV above the 0.35 V to which the column source is specified to stay saturated, against the 50 mV margin that the column_headroom row asks for. INL there was 0.28%, so the column source had not yet left saturation, but there was no margin for mismatch or extraction.

## Cause

The step was largest at ss_cold (4.6 mV at the storage node, 586 mV over 128 counts), so STORE ended near 1.04 V. Msf's source sits near 0.4 V, and with its body on VSS the body effect raises its threshold by about 80 mV. Msf and Msel together drop about 0.675 V.

There are two ways out. The follower can drop less, or the range can be shorter at ss_cold. The select switch limits the first, because Msel must stay in triode near the reset level (review finding 9), so any drop taken from Msf must also be found in Msel. The step limits the second, because it fell by 0.19%/K and so was largest in the cold.

## Attempt 1: Msf in an isolated well

Msf and Msel were put in an isolated p-well over deep n-well, tied to the follower's source node. COL's lowest level at ss_cold rose to 0.416 V (66 mV of margin). Two faults followed.

- With Msel in the same well, an unselected pixel's well sits near STORE less a threshold while COL is driven lower by the selected pixel, which forward-biases Msel's source junction and lets every unselected pixel pull on the column.
- With Msel back on VSS, the higher reset level on COL left Msel with too little gate drive near reset. It saturated and pinned COL for the first counts, as in review finding 9 (INL 7.4% and 118 counted at ss_cold, and 12.7% at ff_hot).

The change was reverted.

## Attempt 2: a wider Msf

Msf went from W 3.5 um to W 7 um at L 0.35 um (W/L 20), with Msel unchanged, so Msel's W/L fell to five times Msf's. The one-shot was the one of attempt 1, and the SPAD model was already mended.

    signoff sim signoff/noatally.toml count --corner tt,ss_cold,ff_hot --samples 0 -j 2

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| COL above 0.35 V (mV) | 335.3 | 48.9 | 611.7 |
| INL | 1.20% | 0.90% | 1.53% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 |
| Step near full scale against near reset | 0.44% | 0.88% | 0.74% |

The margin rose from 12.2 mV to 48.9 mV and still missed the row. INL grew from under 0.5% to 1.53%, mostly from Msel's drop, which now changes by about 5 mV between reset and full scale. Keeping Msel at ten times Msf's W/L would take it to 70 um, which doubles its drain on COL, the load that review finding 14 asks to shrink. A longer Msf has a lower threshold (at W/L 10, 5 uA, 0.4 V of source-body bias, ss and -40 C, 0.634 V at L 1 um against 0.690 V at L 0.35 um, from a DC operating point of the device alone), but Msel would need the same length and W/L 100 to follow it. The change was reverted.

## Attempt 3: a step that holds over temperature

The delay threshold of the one-shot now sets its trip with an NMOS against a gated weak load, so the step no longer falls with temperature (see Step drift with temperature). C_D grew from 3.3 um to 3.4 um square to keep the step at tt near 4 mV. The follower and the column source are unchanged.

    signoff sim signoff/noatally.toml count packet rearm inject packet_width spacing hold power wake noise --samples 0 -j 2
    signoff sim signoff/noatally.toml packet --corner tt --samples 30 -j 2

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| COL above 0.35 V (mV) | 299.4 | 113.1 | 471.3 |
| INL | 0.46% | 0.38% | 0.54% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 |
| Storage-node step (mV) | 3.96 | 3.66 | 4.41 |
| Step near full scale against near reset | 0.47% | 0.42% | 0.65% |
| Re-arm (ns) | 12.1 | 11.2 | 13.3 |
| Injected against photon step | 0.69% | 0.08% | 1.09% |

The step spread over 30 samples at tt is 3.25% (limit 4%). Every other row holds at its corners: droop 3.40 mV at ff_hot, average supply 0.937 uA at tt, power-down 1.76 nA at ff_hot, wake 261 ns at worst, read noise 0.20 mV at worst, zero-width charge 3.7%, event spacing 0.06%, standby event 1.44 mV, and 4.33 mV at ff_hot for the mean step while PD is high (limit 3.2 to 4.8 mV).

Because the step now follows VDD in part, the largest steps are at high supply, where COL starts higher. At the crossing of slow and cold with 1.98 V the margin is recorded with the other crossings of the ranges.

## Attempt 3 drawn

The NMOS-trip threshold is now drawn, with the sizes found again for the 20 ns pulse: XMthr_p W 0.42 um L 6 um with its gate on pulse_n, and XMthr_n W 0.42 um L 4 um (see Step drift with temperature, In the drawn pixel). The load lies along the top of the one-shot's p row (see Pixel layout, Floorplan). C_D was tuned on the extracted pixel to 2.82 um square for a 4.00 mV step at tt. On the first drawing 3.35 um, the schematic's size, gave 4.75 mV, 3.0 um gave 4.27 mV and 2.8 um 4.02 mV, and after timeout was moved 2.8 um gave 3.97 mV. timeout was moved away from hit_b after the first drawing missed inject_match at ss_cold (see Trip moved by hit_b on the extracted pixel). Every figure below is from the extracted pixel, one bench at one corner a run, except re-arm, which runs on the schematics, and read noise, which simulates the follower and column load alone.

    signoff sim signoff/noatally.toml BENCH --corner CORNER --samples 0   (each bench at each corner in the table)
    signoff sim signoff/noatally.toml packet --corner tt --samples 30
    signoff run signoff/pixel.toml

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| COL above 0.35 V (mV) | 50 at ss_cold | 296.4 | 78.5 | 490.4 |
| INL | 2% | 0.80% | 0.69% | 0.90% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 | 128, 20 |
| Storage-node step, packet bench (mV) | 3.8 to 4.2 at tt | 4.00 | 3.98 | 4.26 |
| Step near full scale against near reset | 1% | 0.24% | 0.26% | 0.31% |
| Injected against photon step | 3% | 2.17% | 2.53% | 2.38% |
| Re-arm, schematic (ns) | 50 | 18.1 | 20.4 | 17.0 |
| Packet charge at zero pulse width | 10% | 2.04% | 3.41% | 0.26% |
| Step 3 ns or more after re-arm, against 100 ns after | 3% | 1.57% | 1.83% | 0.42% |
| Step 12 ns or more after re-arm, against 100 ns after | 1% | 0.18% | 0.11% | 0.19% |
| Step 160 ns against 100 ns after the last event | 1% | 0.07% | 0.04% | 0.05% |
| Wake (ns) | 1000 | 657 | 597 | 583 |
| First step after PD release | 3% | 0.03% | 0.00% | 0.05% |
| Average supply (uA) | 1.2 at tt | 0.978 | | 1.093 |
| Power-down current (nA) | 50 at ff_hot | 39.8 | | 42.3 |
| Mean step while PD is high (mV) | 3.2 to 4.8 | 3.94 | | 4.19 |
| Droop over 100 us (mV) | 4 at ff_hot | | | 3.49 |
| Read noise (mV) | 0.5 | 0.24 | 0.22 | 0.26 |
| Model against transistors after 128 counts (mV) | 5 at tt | 0.11 | | |
| Far pixel of a bright column against a dark one | 1% | 0.13% | 0.08% | 0.37% |

The step spread over 30 samples at tt is 2.75% (limit 4%, stretch goal 2%). The column margin at ss_cold rose from 27.2 mV with the inverter threshold to 78.5 mV, because the step at ss_cold is now 3.98 mV against 4.44 mV before. The threshold's load draws about 45 nA more from the supply at tt (0.978 uA against 0.933 uA in the last clean-clone run), and the step 3 ns after re-arm moved from 0.72% and 0.49% to 1.57% and 1.83% at tt and ss_cold, within its 3% limit. The injected step is now 2.2% to 2.5% below the photon step, against 0.55% at ss_cold with the inverter.

## Where the row stands

Drawn, attempt 3 meets the row on the extracted pixel at every sign-off corner (78.5 mV at ss_cold, INL 0.69%, all 128 and the first 20 counted). Two crossings of the ranges were run again with the drawn threshold. Slow and cold at 1.98 V leaves 394.2 mV, because COL starts higher with the supply. Slow and cold with low passives still misses the row at 19.9 mV (INL 0.64%, all 128 and the first 20 counted), against -4.9 mV in the crossings' run 3, so that crossing stays open.

    signoff sim sweeps/crossings.toml count --corner ss_cold_vdd_high --samples 0
    signoff sim sweeps/crossings.toml count --corner ss_cold_passives_low --samples 0
