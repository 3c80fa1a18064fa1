Noatally rearm: one avalanche, SPAD recharge and one-shot idle
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 2
Vq vq_source 0 {vq}
Rq vq_source vq 2
* VNEG tracks the breakdown, so the excess bias is vex at every temperature
Bneg vneg_source 0 V = {vq} - (12.7 + 0.01*(temper - 27)) - {vex}
Rneg vneg_source vneg 100
Cneg vneg 0 10p

* BIAS
Xbias vq vdd 0 vqb vpw vdis vcas vbn vq vdd biasgen

* PIXEL FRONT END AND ONE-SHOT
Xfrontend vq vqb spad det inj vdd 0 frontend
Xoneshot det pulse pulse_b vpw vdd 0 oneshot
* row driver idle, INJ held low through its output resistance
Rinj inj 0 1k

* NEXT STAGE
* The sink's gate drivers load PULSE and PULSE_B, and STORE is reset before the event.
Xsink pulse pulse_b store vdis vcas vdd 0 sink
Xstorage store rst_n vdd 0 storage
Vrst rst_drive 0 PULSE(0 {vdd} 5n 200p 200p 100u 200u)
Rrst rst_drive rst_n 1k

* AVALANCHE
* The operating point can leave the one-shot's latch set, and that start-up
* pulse clears itself within about 25 ns, so the avalanche comes at 200 ns.
Vtrig trigger 0 PULSE(0 1 200n 50p 50p 300p)
Xspad spad vneg trigger 0 spad

.csparam vdd={vdd}
.csparam vq={vq}
.csparam vex={vex}

.control
set num_threads=1
save v(spad) v(pulse) v(trigger)
tran 5p 300n
let half = vdd/2
let armed = vq - 0.1*vex

* EDGES
* Every later line uses these, so a missing edge voids the run.
meas tran t_trigger when v(trigger)=0.5 rise=1
meas tran t_spad when v(spad)=$&armed rise=1 td=199n
meas tran t_rise when v(pulse)=$&half rise=1 td=199n
meas tran t_fall when v(pulse)=$&half fall=1 td=199n

* PULSE COUNT
let above = v(pulse) gt half
let edges = 0
let n = 1
while n < length(above)
  if above[n] > above[n-1]
    if time[n] > 199e-9
      let edges = edges + 1
    end
  end
  let n = n + 1
end

* FIGURES
let pulse_ns = (t_fall - t_rise)*1e9
let spad_ns = (t_spad - t_trigger)*1e9
let idle_ns = (t_fall - t_trigger)*1e9
let rearm_ns = spad_ns
if idle_ns > spad_ns
  let rearm_ns = idle_ns
end
let pulse_count = edges
print rearm_ns pulse_ns spad_ns pulse_count
.endc
.end
