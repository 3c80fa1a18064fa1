# Gate driver leaked from VCAS

## Symptom

At ff_hot and at rest, each sink drew 4 nA from VCAS. Over a full array, that is hundreds of microamperes from the bias line.

## Cause

At rest, the STORE-side NAND holds GATE_STORE low, and its feedback PMOS has its gate on GATE_VDD, which sits at VCAS. That leaves a minimum-length thin-oxide PMOS at Vgs = 0 with 1.2 V across it, and at 105 C and the fast corner it leaks nanoamperes.

## Fix

Both feedback PMOS devices are now L=0.35, which cuts the idle VCAS current to 16 pA for each pixel at ff_hot. The extra gate area raises the VCAS charge per pulse from 9.8 fC to 11 fC at tt. It also lengthens the overlap of the two gates a little, which raises the zero-width charge at tt from 12 aC to 20 aC, still 2.5% of the packet.
