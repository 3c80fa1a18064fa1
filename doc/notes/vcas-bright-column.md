# VCAS drop in a bright column

The count bench runs its pixel as the far pixel of a column whose other 255 pixels count at the same 10 Mcount/s. A first transient runs the pixel alone up to its 64th count and measures its average VCAS current through the fixture's sense source. The second transient draws 255 times that current from the VCAS column line and runs the full 128 counts, which give inl, counted and the other count figures. For pixels spread evenly along the line, the far pixel sees the drop of half their current through the whole line, so half is drawn at the bus end and half at the far end. The step change is the mean STORE step over the first 64 counts of the two runs.

## Symptom

With the column line at 0.14 um of met1, VCAS at the far pixel fell by 105 to 148 mV, and the step changed by 1.43% at ff_hot against a 1% row. Command: `signoff sim signoff/noatally.toml count --corner C --samples 0`.

| Corner | Pixel draw at 10 Mcount/s | VCAS drop | of which at the bus | Step change |
|---|---|---|---|---|
| tt | 191 nA | 129 mV | 52 mV | 0.49% |
| ss_cold | 219 nA | 148 mV | 42 mV | 0.33% |
| ff_hot | 158 nA | 105 mV | 51 mV | 1.43% |

## Cause

Each event takes 16 to 22 fC from VCAS for the cascode gates, so the other 255 pixels draw 40 to 56 uA. The 2.56 mm line of 0.14 um met1 is about 2.3 kOhm, and half of that current through it drops 50 to 100 mV. TAIL follows VCAS, and at ff_hot, where TAIL is lowest, the sink's current and the cascode's charge move with it. The bench generator's class-A VCAS branch loses the same current, which takes a further 42 to 52 mV off the bus.

## Fix

The VCAS column line is 1 um of met1 (about 320 Ohm), same command:

| Corner | VCAS drop | of which at the bus | Step change |
|---|---|---|---|
| tt | 60 mV | 52 mV | 0.20% |
| ss_cold | 51 mV | 42 mV | 0.19% |
| ff_hot | 58 mV | 51 mV | 0.49% |

Most of what is left is the generator's droop. A source that holds VCAS while a whole array counts is still to be designed (pending row array_vcas_source). The wider line also lets VCAS recover sooner after each event, which helps the step of close events.

## Generator current on the extracted pixel

On the drawn pixel the extraction adds to the cascode gates' charge, and the step change at ff_hot rose to 1.96% (clean-clone CI run of revision 31ed2e4), with 51 of the 58 mV drop at the bus. An earlier attempt raised TAIL through the VCAS replica's diode, which cost the count at ss_cold and was reverted. The bench generator's VCAS branch now runs at four times its current (512 uA) with four times the replica devices, so its levels stay where they were at every corner and only its output resistance falls. Same command, on the extracted pixel:

| Generator current | Corner | VCAS drop | of which at the bus | Step change |
|---|---|---|---|---|
| 128 uA | ff_hot | 58 mV | 51 mV | 1.96% |
| 320 uA | ff_hot | 38 mV | 28 mV | 0.92% |
| 512 uA | ff_hot | 27 mV | 17 mV | 0.50% |
| 512 uA | ss_cold | 27 mV | 14 mV | 0.06% |

The quiescent VCAS was the same to 0.1 mV (1.0357 V at ff_hot), and the count at ss_cold gave 128 counts with INL 0.67%.

## Checks on the bench

- Half the current at each end against eight taps at the middles of eight equal sections of the 0.14 um line, at ss_cold with the deck's other lines unchanged: VCAS drop 148.8 mV in both, step change 0.41% and 0.40%.
- A first version copied the pixel's draw through two 300 ns low-pass stages. The copy needs about 3 us to settle, so reset was held over 30 warm-up avalanches and the count started 50 ns after its release. COL had not settled from the release, and the first count read 1.06 mV against a median of 3.43 mV at tt (counted 127, first_counts 19). The lone run's average, applied from the start, keeps the count's own timing (release at 0.5 us, first event at 1 us).
- The lone pixel's gates swing to a higher VCAS than the same pixel's in the bright column, so its draw, and the drop the bench applies, are if anything too large.

## Array requirement

The VCAS column line must be at least 1 um of met1 (or an equal resistance) over the 2.56 mm column. The pixel layout carries this width as its VCAS line parameter. The VCAS source must hold its level within about 17 mV at ff_hot while one column draws 50 uA, which the bench generator does at 512 uA.
