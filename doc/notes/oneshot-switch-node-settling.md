# Event just after re-arm took a larger packet

The spacing bench places pairs of events after a quiet lead event: the second one 100 ns after the lead, 3 ns and 12 ns after the pixel has re-armed, and 50 ns after. The re-arm time is measured on the first event of the same run (SPAD back to 90% of its excess bias and the one-shot idle, as in the rearm bench), so every second event is one the pixel counts. Each second step is the pair's total less the total of the 100 ns pairs, plus the 100 ns step.

## Symptom

With the sink at 40 nA and a pulse of about 20 ns, an event 3 ns after re-arm removed a packet 6.9% larger than one 100 ns after the last event at tt, 2.7% at ss_cold and 11.9% at ff_hot. Events 12 ns after re-arm gave 0.58%, 0.36% and 0.91%. Command: `signoff sim signoff/noatally.toml spacing --corner C --samples 0`, before the fix.

| Corner | Re-arm | Gap 3 ns after re-arm | Change | Gap 12 ns after | Change | 50 ns |
|---|---|---|---|---|---|---|
| tt | 21.4 ns | 24.4 ns | 6.87% | 33.4 ns | 0.58% | 0.05% |
| ss_cold | 28.1 ns | 31.1 ns | 2.74% | 40.1 ns | 0.36% | 0.01% |
| ff_hot | 17.5 ns | 20.5 ns | 11.92% | 29.5 ns | 0.91% | 0.02% |

## Cause

We saved the candidate nodes in the spacing deck at tt and read them 10 ps before the second event of the third round, against the same point of a 100 ns pair:

| Node | 100 ns after | 3 ns after re-arm |
|---|---|---|
| starve (drain of the VPW device) | 0.0 mV | 70.8 mV |
| delay | 1.80000 V | 1.79997 V |
| VPW at the pixel | 678.15 mV | 678.22 mV |
| VCAS at the pixel | 1311.25 mV | 1307.77 mV |
| TAIL | 370.72 mV | 367.55 mV |
| Pulse width | 20.32 ns | 21.48 ns |

The pulse was 5.7% wider, which accounts for nearly the whole change. The delay precharge and VPW had settled. The node that had not is starve. When busy falls, the switch opens with starve near the delay trip (about 0.7 V), and the VPW device then pulls it down through its own triode channel. Its 12 um2 channel holds a charge of the order of C_D's, and near zero drain voltage the device's conductance is low, so starve takes several ns to reach VSS. At the next start, C_D shares less charge with starve and the channel, the delay node starts higher, and the pulse runs longer. VCAS and TAIL were 3 mV low, which is worth a few tenths of a percent.

## Fix

XMclear (NMOS, W 0.42, L 0.5) ties starve to VSS while timeout is high. Timeout rises at the end of the pulse and falls only once the precharge has lifted delay past the trip, so the device is off before the next start and never takes charge from C_D while the delay runs. Two gates tried first were worse:

- Clearing through hit_b and pulse_n in series cut the close-event change to 1.0% at tt, but the clear path was still on when the switch closed, since busy rises while hit_b is still high. Every pulse lost about 2 ns and the step fell from 3.97 mV to 3.61 mV at tt, below the 3.8 mV row.
- A wider clear device (W 0.84) gave 0.52% at tt but 1.21% at ss_cold, where starve undershoots to -11 mV as timeout falls.

After the fix (same command):

| Corner | 3 ns after re-arm | 12 ns after | 50 ns | Step at 100 ns |
|---|---|---|---|---|
| tt | 0.61% | 0.27% | 0.03% | 3.99 mV |
| ss_cold | 0.45% | 0.06% | 0.002% | 4.46 mV |
| ff_hot | 1.02% | 0.72% | 0.11% | 3.72 mV |

The figure 3 ns after re-arm moves by about 0.4% between runs that differ only in the saved nodes, and by a similar amount for a gap 1 ns earlier or later (1.39% at 1 ns after re-arm, 0.76% at 2 ns, 0.71% at 5 ns, tt, spacing deck with extra nodes saved). The residual 12 ns after re-arm at ff_hot comes from TAIL, which was 1.0 mV low there and recovers through the cascode at 40 nA.

Other figures before and after, at the corners named:

| Figure | Command | Before | After |
|---|---|---|---|
| packet.step_mv | `signoff sim signoff/noatally.toml packet --corner C --samples 0` | tt 3.934, ss_cold 4.382, ff_hot 3.675 mV | tt 3.956, ss_cold 4.426, ff_hot 3.671 mV |
| rearm.rearm_ns | rearm bench, same form | tt 21.43, ss_cold 29.07, ff_hot 17.48 ns | tt 21.52, ss_cold 29.29, ff_hot 17.45 ns |
| rearm.pulse_count | rearm bench | 1 at every corner | 1 at every corner |
| inject.match_pct | inject bench | tt 0.27%, ff_hot 0.51% | tt 0.29%, ff_hot 0.60% |
| packet_width.intercept_pct | packet_width bench | tt 1.01%, ff_hot 1.83% | tt 0.46%, ff_hot 1.13% |
| power.idd_ua | power bench | tt 0.846 uA | tt 0.858 uA |

## The staircase split

A step read from the levels just before each event puts part of the lead's step into the second one. After each pulse the follower's source keeps settling on the loaded column for tens of ns and pulls STORE with it through the follower's gate capacitance, about 0.1 mV in all. With the fix in, splitting the pairs by their own levels gives 2.73%, 2.03% and 1.02% for the three gaps, where the pair totals of the same run give 0.99%, 0.59% and 0.04% (tt, spacing deck with extra nodes saved, gaps 24.4 ns and 33.4 ns). The bench therefore compares pair totals, and the test cases carry a 2.5% slow part in every step so that a split by levels fails them.

## With the NMOS-trip delay threshold

After the delay threshold moved to an NMOS trip with a load switched by pulse_n, XMclear is still needed. Same command, change 3 ns and 12 ns after re-arm:

| Corner | With XMclear | Without |
|---|---|---|
| tt | 1.04%, 0.32% | 6.67%, 0.35% |
| ss_cold | 0.75%, 0.32% | not run |
| ff_hot | 1.94%, 0.58% | 9.22%, 0.80% |

The rearm bench gives one pulse per avalanche at all three corners with XMclear in place, and the bright-column step change at ff_hot is 0.58%.
