hold: storage droop over 100 us at the reset level and at full scale
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/fixture.spice

* LOGIC
* Pixel not selected and column powered down while holding, as in a frame
Vrst rst_drive 0 pwl(0 0 1u 0 1.0002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 0
Rsel sel_drive sel 1k
Vpd pd_drive 0 {vdd}
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k

* PHOTONS
Vtrig trig 0 pulse(0 1 103u 50p 50p 200p 100n 128)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.store) v(trig)
tran 0.2n 217u 0 1n
let store = v(xpix.store)
let trig = v(trig)
wrdata hold.dat store trig
meas tran reset_start find v(xpix.store) at=2u
meas tran reset_end find v(xpix.store) at=102u
meas tran full_start find v(xpix.store) at=116u
meas tran full_end find v(xpix.store) at=216u
let droop_reset_mv = abs(reset_start - reset_end) * 1000
let droop_full_mv = abs(full_start - full_end) * 1000
let full_scale_mv = (reset_end - full_start) * 1000
let droop_mv = droop_reset_mv
if droop_full_mv > droop_reset_mv
  let droop_mv = droop_full_mv
end
print droop_reset_mv droop_full_mv full_scale_mv
print droop_mv
.endc
.end
