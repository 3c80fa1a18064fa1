power: frames at 1 Mcount/s with 10% readout, then power-down without events
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/fixture.spice

* LOGIC
* Two 20 us frames from 2 us: reset for 0.2 us, count, read out for the last
* 2 us. Counting goes on while the column is powered down. From 42 us the
* column stays powered down and no photon arrives.
Vrst rst_drive 0 pwl(0 0 1u 0 1.0002u {vdd} 22u {vdd} 22.0002u 0 22.2u 0 22.2002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 pwl(0 0 20u 0 20.0002u {vdd} 22u {vdd} 22.0002u 0 40u 0 40.0002u {vdd} 42u {vdd} 42.0002u 0)
Rsel sel_drive sel 1k
Vpd pd_drive 0 pwl(0 {vdd} 20u {vdd} 20.0002u 0 22u 0 22.0002u {vdd} 40u {vdd} 40.0002u 0 42u 0 42.0002u {vdd})
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k

* PHOTONS
* 40 events at 1 Mcount/s
Vtrig trig 0 pulse(0 1 2.5u 50p 50p 200p 1u 40)

.control
set num_threads=1
save vdd#branch vq#branch vsense_cas#branch vdda#branch vqa#branch v(xpix.store)
tran 0.2n 52u 0 1n
* The charge that the cascode gates take from VCAS comes from the supply
* through the array's VCAS source, so it counts here too.
let isupply = -(vdd#branch + vq#branch) + vsense_cas#branch
meas tran iframe avg isupply from=22u to=42u
meas tran ipd avg isupply from=45u to=52u

* BIAS GENERATOR SHARE
* The generator's own sources feed nothing but its branches, so their current
* in the same window, spread over the 65,536 pixels, is each pixel's share.
let igenerator = -(vdda#branch + vqa#branch)
meas tran ibias avg igenerator from=45u to=52u
* Counting goes on while PD is high: 18 events fall between 22.4 and 39.9 us.
meas tran store_frame_start find v(xpix.store) at=22.4u
meas tran store_frame_end find v(xpix.store) at=39.9u
let idd_ua = iframe * 1e6
let ipd_na = ipd * 1e9
let pd_high_step_mv = (store_frame_start - store_frame_end) * 1000 / 18
let bias_ua = ibias * 1e6
let bias_share_na = ibias / 65536 * 1e9
let ipd_total_na = ipd_na + bias_share_na
print idd_ua ipd_na pd_high_step_mv bias_ua bias_share_na ipd_total_na
.endc
.end
