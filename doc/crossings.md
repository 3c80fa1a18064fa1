# Crossings of the ranges

The sign-off corners pair the slow process with the cold end and low supply, and the fast process with the hot end and high supply. Those pairings hide the cases where the drifts add rather than cancel, so the shortest bench of each block also runs, outside CI, at four more corners:

| Corner | Process | VDD = VQ | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_vdd_high | ss | 1.98 V | -40 C | high |
| ff_hot_vdd_low | ff | 1.62 V | 105 C | low |
| ss_cold_passives_low | ss | 1.62 V | -40 C | low |
| ff_hot_passives_high | ff | 1.98 V | 105 C | high |

The excess bias is 1.2 V at every corner. The corners live in sweeps/crossings.toml, which includes the sign-off configuration, so the benches, the library and the rows are the same. The benches are rearm (front end), packet (one-shot, sink and storage), wake (follower and column source) and count, where the column headroom is judged.

    make crossings

runs each bench once at each corner with `signoff sim sweeps/crossings.toml BENCH --corner NAME --samples 0`, writes every log under build/crossings, and records the revision in build/crossings/revision. A row that is missed makes that run exit with 1, which the status file shows, and the other runs go on.

The step row (3.8 to 4.2 mV) binds at tt alone, so its verdict at these corners is printed but only the figure is of interest here.

## Run 1

Revision afd226e8a8bc, schematic. Every run completed.

| Figure | ss_cold_vdd_high | ff_hot_vdd_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|
| Re-arm (ns), limit 50 | 11.9 | 13.1 | 9.6 | 14.1 |
| Pulses per avalanche | 1 | 1 | 1 | 1 |
| Pulse width (ns) | 10.1 | 6.6 | 7.1 | 10.4 |
| Step (mV) | 4.28 | 3.49 | 3.82 | 4.37 |
| Wake (ns), limit 1000 | 206 | 264 | 211 | 260 |
| INL, limit 2% | 0.37% | 0.57% | 0.36% | 0.52% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 | 128, 20 |
| Step near full scale against near reset, limit 1% | 0.11% | 0.92% | 0.49% | **1.01%** |
| COL above 0.35 V (mV), limit 50 | 361.7 | 255.3 | 98.8 | 478.2 |

One row is missed: the step near full scale differs from the step near reset by 1.005% at ff_hot_passives_high, against 0.65% at ff_hot, and ff_hot_vdd_low comes close at 0.92%.

Run 1 was made on a circuit that the later repairs changed: the sink then ran at 100 nA for about 8 ns, and the bias lines carried no lumped pixel load. Its figures stand for that circuit only.

## Run 2

Revision 6ac68cf73c09, with the sink at 40 nA for about 20 ns, XMclear, the loaded bias lines and column, and the drawn pixel. The rearm bench runs on the block schematics; packet, wake and count simulate the extracted pixel. Every run completed. Command: `make crossings`.

| Figure | ss_cold_vdd_high | ff_hot_vdd_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|
| Re-arm (ns), limit 50 | 24.2 | 14.3 | 21.1 | 18.8 |
| Pulses per avalanche | 1 | 1 | 1 | 1 |
| Pulse width (ns) | 22.4 | 12.7 | 17.8 | 18.0 |
| Step (mV), packet bench | 4.46 | 3.30 | 4.74 | 3.49 |
| Wake (ns), limit 1000 | 562 | 607 | 595 | 587 |
| First step 1 us after release, limit 3% | 0.02% | 0.06% | 0.02% | 0.03% |
| INL, limit 2% | 0.69% | 0.95% | 0.64% | 0.98% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 | 128, 20 |
| Step near full scale against near reset, limit 1% | 0.11% | 0.43% | 0.24% | 0.36% |
| COL above 0.35 V (mV), limit 50 | 345.6 | 281.3 | **-3.0** | 581.1 |
| Bright column's step change, limit 1% | 0.29% | **1.16%** | 0.58% | **1.98%** |

Three items are missed, and each stands in signoff/pending under crossings:

- At ss with low passives the largest step (4.74 mV) takes COL 3.0 mV below the column source's 0.35 V compliance. INL there is still 0.64% and every count is counted, but there is no margin. This is the column headroom row at its worst crossing.
- At both fast and hot crossings the far pixel of a bright column moves by more than 1%, as at ff_hot (1.96%). Most of the VCAS drop is the bench generator's own droop.

The step misses its tt window at every crossing, which is expected: the window binds at tt, and the step window row (2.8 to 5.6 mV) holds at all four.

## Run 3

Revision f5834ea95430, with the detector PMOS at L 0.2 um and the bench generator's VCAS branch at 512 uA. The rearm bench runs on the block schematics; packet, wake and count simulate the extracted pixel. Every run completed. Command: `make crossings`.

| Figure | ss_cold_vdd_high | ff_hot_vdd_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|
| Re-arm (ns), limit 50 | 23.7 | 14.3 | 19.4 | 18.7 |
| Pulses per avalanche | 1 | 1 | 1 | 1 |
| Pulse width (ns) | 22.4 | 12.7 | 17.9 | 18.0 |
| Step (mV), packet bench | 4.46 | 3.31 | 4.74 | 3.50 |
| Wake (ns), limit 1000 | 562 | 607 | 595 | 587 |
| First step 1 us after release, limit 3% | 0.02% | 0.03% | 0.00% | 0.03% |
| INL, limit 2% | 0.68% | 0.95% | 0.62% | 0.98% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 | 128, 20 |
| Step near full scale against near reset, limit 1% | 0.13% | 0.38% | 0.64% | 0.19% |
| COL above 0.35 V (mV), limit 50 | 343.8 | 275.5 | **-4.9** | 574.7 |
| Bright column's step change, limit 1% | 0.02% | 0.43% | 0.13% | 0.49% |

One item is missed. At ss with low passives the largest step (4.74 mV) takes COL 4.9 mV below the column source's 0.35 V compliance, with INL 0.62% and every count counted. It stands in signoff/pending under crossings, with the column headroom row. The bright column now holds at both fast and hot crossings.

## Run 4

Revision c9e21c476cd9, with the NMOS-trip delay threshold drawn (XMthr_p W 0.42 L 6 on pulse_n, XMthr_n W 0.42 L 4, C_D 2.82 um square). The circuit is the one of the clean-clone CI run of ed186a9, which changed only the model's defaults. The rearm bench runs on the block schematics; packet, wake and count simulate the extracted pixel. Every run completed. Command: `make crossings`.

| Figure | ss_cold_vdd_high | ff_hot_vdd_low | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|
| Re-arm (ns), limit 50 | 21.1 | 15.3 | 17.6 | 20.5 |
| Pulses per avalanche | 1 | 1 | 1 | 1 |
| Pulse width (ns) | 19.7 | 14.4 | 16.0 | 19.7 |
| Step (mV), packet bench | 4.02 | 3.87 | 4.51 | 3.92 |
| Wake (ns), limit 1000 | 562 | 607 | 595 | 587 |
| First step 1 us after release, limit 3% | 0.02% | 0.03% | 0.02% | 0.03% |
| INL, limit 2% | 0.71% | 0.89% | 0.64% | 0.93% |
| Counted, first 20 counted | 128, 20 | 128, 20 | 128, 20 | 128, 20 |
| Step near full scale against near reset, limit 1% | 0.14% | 0.44% | 0.37% | 0.24% |
| COL above 0.35 V (mV), limit 50 | 394.2 | 213.8 | **19.9** | 527.7 |
| Bright column's step change, limit 1% | 0.08% | 0.53% | 0.04% | 0.43% |

The step now stays within 3.87 to 4.02 mV at three of the four crossings, against 3.31 to 4.74 mV in run 3. One item is still missed. At ss with low passives the step is 4.51 mV. Both MIM capacitors are low there, and the step is the packet over C_S while the packet follows the whole delay node's capacitance, of which C_D is only a part, so the step rises as the MIM capacitance falls (a reading of the figures, not a separate run). The larger step takes COL to 19.9 mV above the column source's compliance, with INL 0.64% and every count counted. It stands in signoff/pending under crossings. At the sign-off corners the row is met (78.5 mV at ss_cold).
