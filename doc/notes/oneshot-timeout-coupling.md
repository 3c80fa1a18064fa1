# Trip moved by hit_b on the extracted pixel

## Symptom

With the NMOS-trip delay threshold first drawn, the inject bench at ss_cold gave an injected step of 3.85 mV against a photon step of 4.03 mV, a mismatch of 4.44% against the 3% that inject_match allows. With the inverter threshold the same bench gives 0.55% at ss_cold. The new threshold gave 2.62% at tt and 1.98% at ff_hot.

    signoff sim signoff/noatally.toml inject --corner ss_cold --samples 0

## Cause

An injected pulse holds SPAD low for 9.5 ns, and at ss_cold hit stays high until about 18.5 ns after the event, against 6.3 ns for an avalanche. hit_b then rises while the delay node is near the trip. The extraction (`signoff extract signoff/pixel.toml pixel`) put 0.46 fF between hit_b and timeout, where timeout ran on the channel's fourth li track beside hit_b on the fifth. Near the trip, timeout is held only by XMthr_n (L 4) and its L 6 load, both in saturation, so the kick stays on the node. In the deck run again with the one-shot's nodes saved, timeout was 76 mV higher 20 ns after an injected event than after an avalanche, the trip came at 0.585 V on the delay node instead of 0.540 V, and the pulse was 22.09 ns long instead of 23.07 ns. The inverter threshold had the same coupling (0.47 fF) and did not show the effect.

## Fix

timeout now runs on the channel's bottom track, three tracks from hit_b, and XMclear's gate joins it in li rather than through a metal 1 run beside hit_b's metal 2 rise. The track's timeout_b via moved 0.165 um to the right to make room for the gate contact. The extracted coupling fell to 0.16 fF. With C_D at 2.8 um, inject_match at ss_cold was then 2.55%, within the row but well above the inverter threshold's 0.55%. The figures with the final C_D are in Column headroom at ss_cold, Attempt 3 drawn.
