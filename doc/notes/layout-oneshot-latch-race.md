# Extracted one-shot missed an avalanche at ss_cold

## Symptom

On the extracted pixel, the packet_width bench at ss_cold found three pulses for four avalanches (`signoff sim signoff/noatally.toml packet_width --corner ss_cold --samples 0`). A probe of the fourth event showed hit_b falling only to 0.26 V, where the third reached 0.01 V, and busy rising to 0.94 V and falling back, so the latch never set. The schematic counts every event at the same corner.

## Cause

After an avalanche the latch must set before DET recovers, and the restorer, whose gate is busy, pulls DET up until it does. At ss_cold that window is a few nanoseconds. The extraction adds 2 to 5 fF of wiring to each of DET, hit, hit_b, busy and pulse_n. Removing the extracted wiring of any one of them, or scaling all of it to 0.75, brought the missing pulse back. hit_b carried 1.2 fF to VDD, because its metal 2 column ran 0.4 um beside the VDD column for about 9 um.

## Fix

hit_b now rises on metal 2 at x 9.85, clear of the VDD column, and jogs over to its channel track at the top. With that change the extracted pixel fires on every avalanche in packet_width at tt, ss_cold and ff_hot, and counts 128 of 128 at every corner. The margin stays small. The latch race at ss_cold is a property of the one-shot, and a faster latch or a restorer that waits for the pulse would widen it.
