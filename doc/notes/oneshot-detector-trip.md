# One-shot detector trip too low

## Symptom
The first detector was a thin-oxide inverter. Its DC trip sat at 0.39 VDD at tt and 0.41 VDD at ff_hot (0.81 V), while an avalanche only pulls DET down to VQ - 1.2 V, which is 0.78 V at ff_hot. The margin for detecting an avalanche was 30 mV at ff_hot.

## Cause
In this kit the thin-oxide PMOS is much weaker than the NMOS at the low gate drive that DET gives, so widening the PMOS hardly moves the trip (W from 1 um to 2 um moved it by 7 mV at tt). A pfet_01v8_lvt PMOS puts the trip near 0.55 VDD, but it leaks 12 nA at ff_hot for W 1 um and L 1 um while DET rests at VDD, which alone would take a quarter of the pixel's power-down budget.

## Fix
The detector NMOS is a sky130_fd_pr__nfet_g5v0d10v5 (W 0.84 um, L 1 um), whose higher threshold lifts the trip. Against a pfet_01v8 of W 4 um and L 0.25 um the DC trip is:

| Corner | DET low | Trip | DET high (clamp, 0.1 uA) |
|---|---|---|---|
| tt | 0.60 V | 0.95 V (0.53 VDD) | 1.48 V |
| ss_cold | 0.42 V | 0.83 V (0.51 VDD) | 1.23 V |
| ff_hot | 0.78 V | 1.17 V (0.59 VDD) | 1.74 V |

The trip keeps at least 0.35 V to either level at every corner. The figures come from private DC sweeps of the inverter and of the clamp alone, on the schematic.

The table is for L 0.25 um. The detector PMOS now has L 0.2 um (see the note on short avalanches at ss_cold on the extracted pixel), which lifts the trip somewhat, and the DC sweeps were not repeated for it. The rows single_pulse and inject_match cover the changed device at every corner.
