# One-shot pulse too long with a 40 fF C_D

## Symptom
With C_D of 40 fF of MIM and I_PW of 4.5 uA, the pulse at tt was 11.8 ns against the 8 ns target, and 14.9 ns with the first threshold inverter.

## Cause
Three effects add up:
- The delay threshold inverter is built from thin-oxide devices of 1 um2 each for matching. Its trip sits near 0.43 VDD because of the weak PMOS, and its output rises slowly as the delay node ramps at 0.1 V/ns, so the effective threshold was about 0.35 VDD with a balanced second stage.
- The threshold devices, the precharge PMOS and the switch add about 10 fF of device capacitance to the delay node.
- The VPW device sits below the switch, so its channel goes from triode at zero drain voltage to saturation at each start. About 10 fC of channel charge leaves through the drain and is taken from C_D, which shows as a 0.2 to 0.3 V step on the delay node when the pulse starts.

## Fix
The second threshold stage has a strong NMOS and a weak PMOS, so it switches early on the slow edge and the effective threshold moves back towards the inverter's DC trip. C_D was then reduced to 24 fF of MIM (w = l = 3.3 um), which gives 7.85 ns at tt in the rearm bench. The swing from VDD to the trip is close to 1.0 V at every corner, so the width is set by C_D, the device load, the channel charge and I_PW.

The channel charge is about 1 ns of the width. It tracks the VPW device's overdrive over corners, and it is the same for injected and photon events.
