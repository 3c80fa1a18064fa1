.subckt spad CATHODE ANODE TRIG SUBSTRATE
.param breakdown_27c = 12.7
.param breakdown_tc = 0.01
.param series_ohm = 1k
.param latch_current = 30u

* JUNCTIONS
Cjunction CATHODE ANODE 30f
* The cathode's well faces the pixel's own substrate, so the charge that
* Minj takes from it returns inside the pixel and not through the VSS column.
Cwell CATHODE SUBSTRATE 50f

* AVALANCHE CURRENT
* Excess bias over the 1 kOhm series resistance, rounded over 5 mV near
* breakdown so that the solver sees no corner.
Bexcess excess 0 V = v(CATHODE, ANODE) - (breakdown_27c + breakdown_tc*(temper - 27))
Bcurrent current 0 V = 5m * ln(1 + exp(v(excess) / 5m)) / series_ohm
Bavalanche CATHODE ANODE I = v(state) * v(current)

* LATCH STATE
* Set by the trigger, held while the avalanche current itself exceeds the latching
* current. Comparing the unscaled current instead let a partly set state balance
* a quench current of about half the latching current and never quench.
* Smooth steps and a 20 ps time constant keep the state continuous.
Bset target 0 V = 1 - (1 - 0.5*(1 + tanh((v(TRIG) - 0.5) / 0.05)))
+ * (1 - 0.5*(1 + tanh((v(state) - 0.5) / 0.05)) * 0.5*(1 + tanh((v(state)*v(current) - latch_current) / 1u)))
Rstate target state 10k
Cstate state 0 2f
.ends
