.subckt spad CATHODE ANODE TRIG VSUB
.param breakdown_27c = 12.7
.param breakdown_tc = 0.01
.param series_ohm = 1k
.param latch_current = 30u

* JUNCTIONS
Cjunction CATHODE ANODE 30f
Cwell CATHODE VSUB 50f

* AVALANCHE CURRENT
Bexcess excess 0 V = v(CATHODE, ANODE) - (breakdown_27c + breakdown_tc*(temper - 27))
Bcurrent current 0 V = max(v(excess), 0) / series_ohm
Bavalanche CATHODE ANODE I = v(state) * max(v(excess), 0) / series_ohm

* LATCH STATE
* Set by the trigger, held while the current exceeds the latching current.
* The RC keeps the state continuous, so the solver sees no step.
Bset target 0 V = (v(TRIG) > 0.5 || (v(state) > 0.5 && v(current) > latch_current)) ? 1 : 0
Rstate target state 10k
Cstate state 0 1f
.ends
