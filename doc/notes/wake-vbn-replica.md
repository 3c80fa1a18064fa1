# Wake bench and the VBN diode

The wake bench powers the column down with the selected pixel reset and selected, then releases PD through a 1 kOhm, 1 ns edge. VBN comes from the array bias generator and also feeds a lumped copy of the other 127 column loads, so their channels re-form from VBN at the same moment. The column output must settle within 2 mV of its final value within 1 us.

## Symptom

At tt the column output took 1063 ns to settle, and VBN sat at 0.71 V instead of the 0.87 V that sets 5 uA in the column load.

## Cause

Two faults in the VBN branch of the bias generator combined.

- The diode was a single nfet_01v8 of W 1 L 0.5, which is not a replica of the column load's self-cascode stack, so the column current did not follow the diode current.
- The 5 uA feed came from one pfet_01v8 of W 10 L 2 mirroring a W 1 L 2 diode. The kit's binned models give a ratio of 4.1 rather than 10 at tt (2.07 uA against 0.5 uA), since W 1 and W 10 fall in different bins.

## Fix

The diode must be a replica of the column load, fed from repeated W 1 units of the reference PMOS. Each 5 uA unit of the diode is the lvt cascode (W 0.84 L 0.3, drain and gate on VBN), the nfet_01v8 sink (W 0.42 L 0.45) and an nfet_01v8 switch (W 2 L 0.5) with its gate at VDD. With four such units in parallel at 20 uA, behind the generator's 20 pF decoupling and its met1 line, the bench gives the results below.

| Corner | Settling (2 mV) | VBN dip at the columns | VBN still low 100 ns after release | Column error 1 us after release |
|---|---|---|---|---|
| ss_cold | 203 ns | 166 mV | 1.9 mV | 0.01 mV |
| tt | 242 ns | 179 mV | 2.4 mV | 0.02 mV |
| ff_hot | 252 ns | 187 mV | 2.9 mV | 0.03 mV |

The dip at the columns lasts about 3 ns. It is the other columns' gate charge passing through the line resistance, and it is over before the column current has formed. The slower part is the generator's decoupled node, which recovers with the diode's transconductance. With one unit at 5 uA the row still passes (211, 255 and 280 ns), but VBN is 3.2 to 4.9 mV low after 100 ns, and the column is 0.2 to 0.4 mV off after 1 us.

These figures were taken with a copy of the bias generator that carries the replica diode, and the settling times come from the bench's own post-processing.
