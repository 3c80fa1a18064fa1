# Start-up pulse in the packet width bench

## Symptom

After the sink moved to 40 nA and the pulse to about 20 ns, the packet_width bench at tt failed in its post-processing with "expected 4 whole pulses, found 4 rising and 5 falling edges". Command: `signoff sim signoff/noatally.toml packet_width --corner tt --samples 0`.

## Cause

The one-shot's latch can come out of the operating point set (see the note on the start-up latch). PULSE then starts high and falls once the delay runs out, about 20 ns into the run, long before the first avalanche at 0.5 us. The measurement counted that falling edge as part of a pulse.

## Fix

The pulse widths are taken from edges after the first event only. A test case with a start-up pulse (tests/cases/packet_width_startup.dat) gives the known 8 ns width, and a missing pulse after the first event is still an error.
