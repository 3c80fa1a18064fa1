# Metal 4 over the MIM top plates added load to STORE

## Symptom

With metal 4 covering C_S and C_D as the kit's MIM generator draws it, the extraction gave 10.5 fF from STORE to VSS and 3.1 fF from the delay node to VSS besides the two capacitors (`signoff extract signoff/pixel.toml pixel`, the `Cw` lines of build/extracted/pixel.spice).

## Cause

Magic counts metal 4 over the metal 3 bottom plate as wiring capacitance even where capm lies between them, so a full metal 4 sheet over each top plate adds its area capacitance to the plate's net.

## Fix

Each top plate is reached by a 0.6 um metal 4 strap with one column of via3 along its left edge. STORE's wiring to VSS fell to 2.6 fF and the delay node's to 2.2 fF. The capm plate itself still spans the whole capacitor, so the drawn W and L of both MIMs are unchanged.
