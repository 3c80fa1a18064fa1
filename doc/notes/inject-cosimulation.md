# Co-simulated burst generator and the SPAD model

## Symptom

The inject bench stopped with "time reversal in Icarus Shim VPI" errors, and once those were gone, with "timestep too small" at the first avalanche after the burst. The same avalanches ran cleanly in the count bench.

## Cause

The Icarus shim reports an error whenever ngspice steps back in time by more than one tick of the simulation precision, which was 1 ps with a 1 ns / 1 ps timescale. Any rejected analog step longer than that raised it. With XSPICE devices present ngspice also sets trtol to 1, and the SPAD model's latch, built from hard comparisons and a corner at breakdown, then gave the solver discontinuities that it could not step across.

## Fix

The burst generator's timescale is 1 ns / 1 ns, which its 100 MHz clock allows, so rejected steps under 1 ns are silent. The SPAD model's latch and avalanche current use smooth steps (tanh over 50 mV and 1 uA, and a softplus over 5 mV at breakdown) with a 20 ps state time constant.
