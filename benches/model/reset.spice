model reset: hold at the reset level, eight avalanches, then the column settles
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/fixture.spice

* LOGIC
* Column on and reset released at the count run's times
Vrst rst_drive 0 pwl(0 0 0.5u 0 0.5002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 pwl(0 0 0.2u 0 0.2002u {vdd})
Rsel sel_drive sel 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k

* PHOTONS
Vtrig trig 0 pulse(0 1 4u 50p 50p 200p 100n 8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(xpix.store) v(trig)
tran 0.2n 5.8u 0 1n
let col = v(col)
let store = v(xpix.store)
let trig = v(trig)
wrdata reset.dat col store trig
.endc
.end
