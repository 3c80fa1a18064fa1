spacing: packets of events from just after re-arm to 160 ns after the one before
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/fixture.spice

* LOGIC
Vrst rst_drive 0 pwl(0 0 0.2u 0 0.2002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Rsel sel_drive sel 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k

* PHOTONS
* Eight at 100 ns, then eight at 160 ns. Then four rounds of pairs, a lead
* event every 300 ns and a second one after each lead: 100 ns after, 3 ns and
* 12 ns after the pixel has re-armed, and 50 ns after. The re-arm time is
* measured on the first event, so every second event is one the pixel counts.
.csparam vdd={vdd}
.csparam vq={vq}
.csparam vex={vex}
.param gap_rearm = 40n
.param gap_settled = 50n
Vtrig trig trig_slow pulse(0 1 0.5u 50p 50p 200p 100n 8)
Vtrig_slow trig_slow lead pulse(0 1 1.36u 50p 50p 200p 160n 8)
Vlead lead pair_100 pulse(0 1 2.68u 50p 50p 200p 300n 16)
Vpair_100 pair_100 pair_rearm pulse(0 1 2.78u 50p 50p 200p 1.2u 4)
Vpair_rearm pair_rearm pair_settled pulse(0 1 {2.98u + gap_rearm} 50p 50p 200p 1.2u 4)
Vpair_settled pair_settled pair_50 pulse(0 1 {3.28u + gap_settled} 50p 50p 200p 1.2u 4)
Vpair_50 pair_50 0 pulse(0 1 3.63u 50p 50p 200p 1.2u 4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.store) v(trig) v(xpix.pulse) v(spad)

* RE-ARM TIME OF THE FIRST EVENT
* SPAD back to 90% of its excess bias and the one-shot idle, as in the rearm bench
tran 0.02n 0.58u 0 0.1n
let half = vdd/2
let armed = vq - 0.1*vex
meas tran t_first when v(trig)=0.5 rise=1
meas tran t_idle when v(xpix.pulse)=$&half fall=1 td=0.499u
meas tran t_armed when v(spad)=$&armed rise=1 td=0.499u
let rearm_ns = (t_idle - t_first)*1e9
if (t_armed - t_first)*1e9 > rearm_ns
  let rearm_ns = (t_armed - t_first)*1e9
end
let gap = (rearm_ns + 3)*1e-9
alterparam gap_rearm = $&gap
let gap = (rearm_ns + 12)*1e-9
alterparam gap_settled = $&gap
print rearm_ns
reset

* TRAINS AND PAIRS
tran 0.2n 7.5u 0 1n
let store = v(xpix.store)
let trig = v(trig)
wrdata spacing.dat store trig
.endc
.end
