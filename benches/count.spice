count: reset, then 128 avalanches 100 ns apart, far pixel of a counting column
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/fixture.spice

* LOGIC
* Row and column logic through a 1 kOhm driver impedance with 200 ps edges
Vrst rst_drive 0 pwl(0 0 0.5u 0 0.5002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 pwl(0 0 0.2u 0 0.2002u {vdd})
Rsel sel_drive sel 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k

* REST OF THE COLUMN
* The other 255 pixels count at the same rate at random phases, so each draws
* the pixel's VCAS current averaged over many events. The lone run measures
* that average, and the counting run draws 255 times it from the column line.
* For pixels spread evenly along the line, the far pixel sees half their
* current through the whole line, so half is drawn at each end of it.
Icolumn_near xbias.bus_cas 0 dc 0
Icolumn_far vcas_line 0 dc 0

* PHOTONS
Vtrig trig 0 pulse(0 1 1u 50p 50p 200p 100n 128)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(xpix.store) v(trig) v(vcas) v(xbias.bus_cas) i(vsense_cas)

* LONE PIXEL, UP TO ITS 64TH COUNT
tran 0.2n 7.399u 0 1n
let store = v(xpix.store)
let trig = v(trig)
wrdata count_lone.dat store trig
meas tran pixel_draw avg i(vsense_cas) from=0.999u to=7.399u
meas tran vcas_lone avg v(vcas) from=4u to=7.3u
meas tran bus_lone avg v(xbias.bus_cas) from=4u to=7.3u

* FAR PIXEL OF A COUNTING COLUMN
let column_half = 127.5 * pixel_draw
alter icolumn_near dc = $&column_half
alter icolumn_far dc = $&column_half
tran 0.2n 13.9u 0 1n
let col = v(col)
let store = v(xpix.store)
let trig = v(trig)
wrdata count.dat col store trig
meas tran vcas_column avg v(vcas) from=4u to=7.3u
meas tran bus_column avg v(xbias.bus_cas) from=4u to=7.3u
let pixel_draw_na = tran1.pixel_draw * 1e9
let vcas_drop_mv = (tran1.vcas_lone - vcas_column) * 1000
let vcas_bus_drop_mv = (tran1.bus_lone - bus_column) * 1000
print pixel_draw_na vcas_drop_mv vcas_bus_drop_mv
.endc
.end
