inject: a burst of 16 from the generator through the row driver, then 16 avalanches
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/injdrive.spice
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/fixture.spice

.param row = 256

* LOGIC
Vrst rst_drive 0 pwl(0 0 0.2u 0 0.2002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Rsel sel_drive sel 1k
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* BURST
* TEST_EN rises at 0.5 us and falls after the last of the 16 pulses.
Vtest test_drive 0 pwl(0 0 0.5u 0 0.5002u {vdd} 3.3u {vdd} 3.3002u 0)
Rtest test_drive test_en 1k
Vlogic_reset logic_reset_drive 0 pwl(0 0 0.1u 0 0.1002u {vdd})
Rlogic_reset logic_reset_drive logic_reset 1k
Xburst test_en logic_reset inj_near inj busy vdda 0 injdrive burst_count=16

* NEAR PIXEL
* The row's first pixel, beside the driver, with its own SPAD, bias column,
* supply column and column line. Its bias column hangs on the generator's
* edge bus like the pixel under test's, and the lumped line for the other
* columns still stands for 255 of them, 0.4% more load than the row has.
Xspad_near spad_near vneg trig vss_near spad
Xcolumn_near xbias.bus_qb xbias.bus_pw xbias.bus_dis xbias.bus_cas vqb_near vpw_near vdis_near vcas_near
+ vqa vddp 0 biascolumn
Rdd_near_top vdd vdd_near sky130_fd_pr__res_generic_m5 w=8.4 l=2688 $ VDD, met5 8.4 um, 128 x 21.0 um to the top edge
Rdd_near_bottom vdd vdd_near sky130_fd_pr__res_generic_m5 w=8.4 l=2688 $ VDD, met5 8.4 um, 128 x 21.0 um to the bottom edge
Cdd_near vdd_near 0 4.216p $ VDD, 127.5 x 33.07 fF
Rss_near_top 0 vss_near sky130_fd_pr__res_generic_m5 w=8.4 l=2688 $ VSS, met5 8.4 um, 128 x 21.0 um to the top edge
Rss_near_bottom 0 vss_near sky130_fd_pr__res_generic_m5 w=8.4 l=2688 $ VSS, met5 8.4 um, 128 x 21.0 um to the bottom edge
Css_near vss_near 0 9.388p $ VSS, 127.5 x 73.63 fF
Xnear vdd_near vss_near vq spad_near vqb_near inj_near vpw_near vdis_near vcas_near rst_n sel col_near pixel
Ccolumn_near col_near 0 2p $ column wire estimate
Xother_near col_near vddp 0 othercol
Xload_near col_near pd vbn vdd 0 colload

* REST OF THE ROW
* INJ fires the whole row at once, so while the burst runs the other pixels
* draw the same charge from the bias lines as the pixel under test. Each F
* source copies the pixel's draw onto a 1 kOhm node (1 mV per uA of the
* row), and the B source takes that current in the window from the far end
* of the generator's lumped line for the other columns. The near pixel draws
* its own share on its own column, so the copy stands for the other 254.
* The 100 fF smooths the copy over 0.1 ns, which keeps the solver's steps
* reasonable at an avalanche edge and moves no charge.
Vwindow row_window 0 pwl(0 0 0.4u 0 0.41u 1 3.4u 1 3.41u 0)
Frow_qb 0 copy_qb Vsense_qb {row - 2}
Frow_pw 0 copy_pw Vsense_pw {row - 2}
Frow_dis 0 copy_dis Vsense_dis {row - 2}
Frow_cas 0 copy_cas Vsense_cas {row - 2}
Rcopy_qb copy_qb 0 1k
Ccopy_qb copy_qb 0 100f
Rcopy_pw copy_pw 0 1k
Ccopy_pw copy_pw 0 100f
Rcopy_dis copy_dis 0 1k
Ccopy_dis copy_dis 0 100f
Rcopy_cas copy_cas 0 1k
Ccopy_cas copy_cas 0 100f
Brow_qb xbias.rest_qb 0 I = 1m * v(copy_qb) * v(row_window)
Brow_pw xbias.rest_pw 0 I = 1m * v(copy_pw) * v(row_window)
Brow_dis xbias.rest_dis 0 I = 1m * v(copy_dis) * v(row_window)
Brow_cas xbias.rest_cas 0 I = 1m * v(copy_cas) * v(row_window)

* PHOTONS
Vtrig trig 0 pulse(0 1 3.6u 50p 50p 200p 100n 16)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xpix.store) v(xnear.store) v(trig) v(inj) v(inj_near) v(vcas) v(vpw) v(vdis) v(xpix.pulse)
tran 0.05n 5.3u 0 1n
let store = v(xpix.store)
let trig = v(trig)
let inj = v(inj)
let store_near = v(xnear.store)
let inj_near = v(inj_near)
wrdata inject.dat store trig inj store_near inj_near
meas tran vcas_rest avg v(vcas) from=0.3u to=0.45u
meas tran vcas_low min v(vcas) from=0.45u to=3.4u
let vcas_dip_mv = (vcas_rest - vcas_low) * 1000
print vcas_dip_mv
.endc
.end
