model follower: column level against the storage level, pixel selected
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/fixture.spice

* STORAGE LEVEL
* STORE is driven from a bench source through 10 kOhm. Reset is off, so only
* the node's own leakage flows in it.
Vforce force 0 {vdd}
Rforce force xpix.store 10k

* LOGIC
Vrst rst_drive 0 {vdd}
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 {vdd}
Rsel sel_drive sel 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k
Vtrig trig 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(xpix.store)
dc vforce $SWEEP_LOW $SWEEP_HIGH $SWEEP_STEP
let col = v(col)
let store = v(xpix.store)
wrdata follower.dat col store
.endc
.end
