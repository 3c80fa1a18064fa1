# Column load gate charge

The column load is a self-cascode on VBN. A standard-threshold nfet_01v8 sets the 5 uA, a wider nfet_01v8_lvt on the same gate sits above it as the cascode, and a wide nfet_01v8 power-down switch sits at the source. The cascode's lower threshold holds the sink's drain near 0.17 V, so both devices stay saturated without a second bias pin.

## Symptom

The first sizing (sink W 1 L 1, cascode W 2 L 0.5) met the compliance easily, but each column drew 2.5 to 3.4 fC from VBN when PD was released. With 128 columns released together, that is about 0.4 pC into the VBN line, more than three times the charge the wake budget allows.

## Cause

While PD is high, the switch is open and the sink's source floats up to about 0.45 to 0.55 V, where the sink's subthreshold current balances the switch's leakage. Both channels then empty. At release the source is pulled back to VSS and every channel, with its overlap charge, re-forms from VBN. The charge scales with the total gate area times the swing of the source, and the swing cannot be reduced without a bias pin.

## Fix

The gate areas were cut to 0.19 um2 (sink, W 0.42 L 0.45) and 0.25 um2 (cascode, W 0.84 L 0.3). A cascode at L 0.15 was tried first, but its output resistance fell to 2 to 3.5 MOhm, which left the current at COL 0.35 V more than 1% below its value at 0.8 V, so 0.3 um was kept.

| Corner | Charge from VBN at release | Current at COL 0.8 V | Compliance (1% below the linear fit) | Output resistance | Leakage with PD high |
|---|---|---|---|---|---|
| ss_cold | 0.61 fC | 4.99 uA | 0.33 V | 9.7 MOhm | 14 pA |
| tt | 0.71 fC | 4.99 uA | 0.37 V | 8.1 MOhm | 16 pA |
| ff_hot | 0.74 fC | 5.00 uA | 0.41 V | 6.9 MOhm | 39 pA |

These figures come from a schematic characterisation deck with VBN from a replica stack at 5 uA and an ideal copy of that voltage, so that the charge drawn at release could be integrated. At ff and 105 C with a 1.62 V supply, the charge is 0.82 fC.
