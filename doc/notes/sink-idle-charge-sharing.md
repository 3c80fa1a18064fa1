# First event after idle was smaller

## Symptom

In the NAND gate drivers, the first packet after a long idle came out 0.4% smaller than the next ones at tt. Events 100 ns and 160 ns apart gave the same step.

## Cause

The NMOS stack of the VDD-side NAND had the pulse input at the top and the feedback device at the foot. At rest, both devices are off, so the middle node floats. After each event, it settled near -0.19 V, while from the initial operating point it started near 0 V. At the next leading edge, PULSE opened the top device first and shared the charge of the floating node with the cascode gate before the other gate had risen. The gate dipped by an amount that depended on the history of the node.

## Fix

The pulse input now sits at the foot of both stacks and the feedback device at the top. The pulse input turns on first and pulls the middle node to VSS while the output is still isolated, so the history no longer matters. The first event after 1.1 us of idle now matches the later ones within 0.03% at tt. At ff_hot, the first event after 20 us of idle and events 100 ns and 160 ns apart agree within 0.1%.
