# One-shot latch set by the operating point

## Symptom

With the array bias generator's new edge bus, the rearm bench at ss_cold found no rising PULSE after the avalanche at 20 ns. PULSE was already high at the start of the run and fell at 24.8 ns, so the avalanche arrived while the one-shot was still busy and was not counted.

## Cause

The operating point can leave the one-shot's latch set. The start-up pulse then runs its full width, which is longest at ss_cold, and clears itself. In silicon the same happens at power-up, and the reset that follows power-up restores STORE.

## Fix

The rearm bench fires its avalanche at 200 ns, after any start-up pulse, and counts only the pulses after 199 ns. The other benches start counting at 0.5 us or later.
