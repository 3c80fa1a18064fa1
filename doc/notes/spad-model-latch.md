# SPAD bench model held a partial avalanche

## Symptom

After the bias line loads were added, sample 10 of the 30-sample packet run at tt gave a mean step of 1.90 mV against 3.6 to 4.2 mV for the others. Every second avalanche removed nothing. Command: `signoff sim signoff/noatally.toml packet --corner tt`.

## Cause

The SPAD cathode stayed at 0.630 V after the first avalanche, with the model's latch state at 0.577. The state was held by comparing the unscaled avalanche current, v(current), with the 30 uA latching current, while the current that flows is v(state) times v(current). With a quench current of about 17 uA in that sample, a state near one half balanced it with v(current) sitting right at the latching current, and the avalanche never quenched. The pixel's own mismatch only moved the quench current into that window.

## Fix

The hold term now compares the avalanche current itself, v(state) * v(current), with the latching current. A quench current below 30 uA then always quenches. The 30 samples give a spread of 3.06% with no outlier.

The extracted pixel met the same point at ss_cold before the fix: the drawn Mq is two fingers of 5 um, which fall in another model bin than the single 10 um device, and at a cathode of 0.45 V they supply 17.5 uA against 15.9 uA. The packet_width bench on the extraction then saw two pulses for four avalanches.
