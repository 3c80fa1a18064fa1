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
* the pixel's VCAS and supply currents averaged over many events. The lone run
* measures those averages, and the counting run draws 255 times them from the
* column's lines. For pixels spread evenly along the VCAS line, which is fed
* from the bus end, the far pixel sees the drop of half their current through
* the whole line, so half is drawn at each end of it. On the supply mesh half
* their current is drawn at the fixture's mesh node, whose resistance gives
* the mesh's rise at the middle pixel. The others are not selected, so their
* VDD draw leaves out the follower's current.
Icolumn_near xbias.bus_cas 0 dc 0
Icolumn_far vcas_line 0 dc 0
Icolumn_vdd vdd_mesh 0 dc 0
Icolumn_vss 0 vss_mesh dc 0

* PHOTONS
Vtrig trig 0 pulse(0 1 1u 50p 50p 200p 100n 128)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(xpix.store) v(trig) v(vcas) v(xbias.bus_cas) i(vsense_cas)
save v(vdd) v(vdd_pixel) v(vss_pixel) i(vsense_dd) i(vsense_ss) i(vsense_col)

* LONE PIXEL, UP TO ITS 64TH COUNT
tran 0.2n 7.399u 0 1n
let store = v(xpix.store)
let trig = v(trig)
wrdata count_lone.dat store trig
meas tran pixel_draw avg i(vsense_cas) from=0.999u to=7.399u
meas tran pixel_vdd avg i(vsense_dd) from=0.999u to=7.399u
meas tran pixel_follower avg i(vsense_col) from=0.999u to=7.399u
meas tran pixel_vss avg i(vsense_ss) from=0.999u to=7.399u
meas tran vcas_lone avg v(vcas) from=4u to=7.3u
meas tran bus_lone avg v(xbias.bus_cas) from=4u to=7.3u

* FAR PIXEL OF A COUNTING COLUMN
let column_half = 127.5 * pixel_draw
let column_vdd = 127.5 * (pixel_vdd - pixel_follower)
let column_vss = 127.5 * pixel_vss
alter icolumn_near dc = $&column_half
alter icolumn_far dc = $&column_half
alter icolumn_vdd dc = $&column_vdd
alter icolumn_vss dc = $&column_vss
tran 0.2n 13.9u 0 1n
let col = v(col)
let store = v(xpix.store)
let trig = v(trig)
wrdata count.dat col store trig
meas tran vcas_column avg v(vcas) from=4u to=7.3u
meas tran bus_column avg v(xbias.bus_cas) from=4u to=7.3u
let vdd_line_drop = v(vdd) - v(vdd_pixel)
meas tran vdd_column avg vdd_line_drop from=4u to=7.3u
meas tran vss_column avg v(vss_pixel) from=4u to=7.3u
let pixel_draw_na = tran1.pixel_draw * 1e9
let pixel_vdd_ua = (tran1.pixel_vdd - tran1.pixel_follower) * 1e6
let vcas_drop_mv = (tran1.vcas_lone - vcas_column) * 1000
let vcas_bus_drop_mv = (tran1.bus_lone - bus_column) * 1000
let vdd_drop_mv = vdd_column * 1000
let vss_rise_mv = vss_column * 1000
print pixel_draw_na pixel_vdd_ua vcas_drop_mv vcas_bus_drop_mv vdd_drop_mv vss_rise_mv
.endc
.end
