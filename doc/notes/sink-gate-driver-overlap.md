# Sink gate drivers broke before they made

## Symptom

The first sink drove each cascode gate from a plain inverter on VCAS, with a minimum PMOS pull-up and a long (L=1) NMOS pull-down meant to slow the falling edge. At tt the cascode gates crossed near 0.06 V instead of near VCAS. TAIL fell by 40 mV while neither cascode conducted, then rose 24 mV above its resting level and took several nanoseconds to settle inside the pulse. The charge extrapolated to zero width was 38 aC near the reset level, and the packet near full scale was 1.8% smaller than near the reset level.

## Cause

The long pull-down had 3.5 fF of gate area. When its input switched, the gate-drain charge of that device kicked the cascode gate to -0.58 V, and the pull-up had to climb from there. The falling gate of the other side was already low by the time the rising gate reached the conduction level, so the pair broke before it made. The timing of the crossing also depended on the skew between PULSE and PULSE_B from the one-shot, which the sink cannot control.

## Fix

Each cascode gate is now a NAND on VCAS of its own pulse input and the other cascode gate. A gate can only fall once the other gate is high, so TAIL always has a path, whatever the skew of PULSE and PULSE_B. All driver devices are close to minimum size, which removed the kick. With PULSE_B lagging or leading PULSE by one inverter delay, the zero-width charge is now 12 aC and 11.6 aC at tt, and TAIL moves between -4 mV and +55 mV of its resting level only during the overlap.
