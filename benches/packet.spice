packet: reset, then four avalanches, storage-node step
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
Vtrig trig 0 pulse(0 1 0.5u 50p 50p 200p 100n 4)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.store) v(trig) v(col)
tran 0.02n 0.95u 0 1n
let store = v(xpix.store)
let trig = v(trig)
wrdata packet.dat store trig
meas tran col_reset_v find v(col) at=0.45u
.endc
.end
