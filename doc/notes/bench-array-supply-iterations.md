# Hold bench slowed by the array's own supply

## Symptom

With the drawn lines in the benches, the hold bench at ff_hot did not finish within sign-off's 30 minutes, so the droop row went unmeasured (`signoff sim signoff/noatally.toml hold --corner ff_hot --samples 0`). The packet bench at tt ran only 18% longer than before (8.3 s against 7.0 s), so the cause was not the size of the netlist.

## Cause

The hold deck was cut to 12 us and given an `rusage` line in scratch copies, at ff_hot on the extracted pixel. Before the drawn lines it took 24,142 Newton iterations over 12,026 time points, and with them 89,894 over 13,857. The changes were then tried in a scratch copy of the earlier benches. The last three rows all carry the drawn lines and the 289 uA branch.

| Change | Iterations | Time points |
|---|---|---|
| none | 24,142 | 12,026 |
| VCAS branch at 289 uA | 24,145 | 12,026 |
| drawn bias lines, edge bus and wiring, inline | 24,148 | 12,026 |
| the same in a subcircuit of its own for each column | 24,148 | 12,026 |
| the lumped pixels' VDD and VQ on sources of their own | 194,841 | 16,966 |

The lumped pixels were moved off the generator's sources so that the power bench reads the generator's own current. Their 65,535 quench PMOS have drain, source and body on VQ and draw no static current, so a source that feeds them alone carries only the sum of their gate currents.

## Fix

The quench PMOS stay on the generator's VQ, and only the idle cascodes, which draw 2.6 mA, take their VDD from a source of their own. The shortened hold deck then took 24,166 iterations over 12,029 time points, as before. The generator's static current is unchanged, since the quench PMOS draw none. The full hold bench at ff_hot then finished in about 8 minutes, with a droop of 3.50 mV (same command).
