.subckt spad CATHODE ANODE TRIG
.param breakdown_27c = 12.7
.param breakdown_tc = 0.01
.param series_ohm = 1k
.param latch_current = 30u

* JUNCTIONS
Cjunction CATHODE ANODE 30f
* the well faces the substrate, which is ground in every bench
Cwell CATHODE 0 50f

* AVALANCHE CURRENT
* Excess bias over the 1 kOhm series resistance, rounded over 5 mV near
* breakdown so that the solver sees no corner.
Bexcess excess 0 V = v(CATHODE, ANODE) - (breakdown_27c + breakdown_tc*(temper - 27))
Bcurrent current 0 V = 5m * ln(1 + exp(v(excess) / 5m)) / series_ohm
Bavalanche CATHODE ANODE I = v(state) * v(current)

* LATCH STATE
* Set by the trigger, held while the avalanche current that flows exceeds the
* latching current. Holding on the full-state current instead lets a partly
* set state carry a quench current near half the latching current for ever.
* Smooth steps and a 20 ps time constant keep the state continuous.
Bset target 0 V = 1 - (1 - 0.5*(1 + tanh((v(TRIG) - 0.5) / 0.05)))
+ * (1 - 0.5*(1 + tanh((v(state) - 0.5) / 0.05)) * 0.5*(1 + tanh((v(state)*v(current) - latch_current) / 1u)))
Rstate target state 10k
Cstate state 0 2f
.ends
