# No row saw a one-shot that fires twice

## Symptom

The rearm bench printed pulse_count, but no row judged it, and the step had an absolute bound at tt only. The inl and counted rows judge against the median step, and the inject match compares two steps that would both double. A one-shot that fired twice per avalanche at ss_cold or ff_hot passed every row.

## Cause

The rows were written for linearity and matching, which are ratios, and the absolute step was bounded only where the specification states it.

## Fix

Two project rows at every corner:

| Row | Figure | Limit |
|---|---|---|
| single_pulse | rearm.pulse_count | exactly 1 |
| step_window | packet.step_mv | 2.8 to 5.6 mV |

The window holds the corner spread and the crossings of the ranges (the step runs from about 3.2 to 4.8 mV) and catches a halved step at the largest corner (2.4 mV) and a doubled one at the smallest (6.4 mV). With the current circuit, `signoff sim signoff/noatally.toml rearm --corner C --samples 0` gives one pulse at tt, ss_cold and ff_hot, and the packet bench gives 3.96, 4.43 and 3.67 mV.
