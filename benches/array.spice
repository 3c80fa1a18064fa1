Noatally array: different counts into the 2 by 2 array, each pixel read through its own select line
.include $ROOT/cells/array.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/othercol.spice

* STEP AND OFFSET
* The reset inside the select window also removes the select edge's kick on
* STORE, so every difference carries an offset of about one count. The
* post-processing takes the offset from the pixel with no events and the step
* from the pixel with 64, both read in this run, as the tester's calibration
* does with its bursts. A pixel that reads another pixel's count then misses
* by at least 16 counts.

* TIMING
* Each row is read in its own select window, both columns at once.
.param t_reset_end=0.5u t_first=1u t_stagger=25n t_edge=200p
.param t_row0=7.6u t_row1=9.6u
.param t_settle=0.8u t_reset=0.2u t_read=0.1u
.csparam t_stop={t_row1+2*t_settle+t_reset+t_read+0.1u}

* SUPPLIES
* The array's VDD and VQ come from their own sources, the bias generator from its own.
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
Vdda vdda 0 {vdd}
Vqa vqa 0 {vq}
* The SPAD anodes sit at the excess bias below breakdown at the run's temperature.
Bneg vneg 0 V = {vq} - {vex} - (12.7 + 0.01*(temper - 27))

* ARRAY BIAS
* Each column line runs from the generator's edge bus through its own drawn
* line, 5376 um of metal 2 (256 pixels at the 21.0 um pitch) at the drawn
* width. The generator's own lumped column stays on the bus as one more loaded
* column. The array's other pixels are dark and load the lines only with their
* gates. Each line carries 256 times one extracted pixel's wiring capacitance
* on that net (VCAS 7.0 fF, VDIS 7.6 fF, VPW 5.4 fF, VQB 4.9 fF, VQ 8.8 fF).
Xbias vqa vdda 0 vqb_rest vpw_rest vdis_rest vcas_rest vbn vqa vdda biasgen
Rline_cas0 xbias.bus_cas vcas0 sky130_fd_pr__res_generic_m2 w=1 l=5376
Rline_cas1 xbias.bus_cas vcas1 sky130_fd_pr__res_generic_m2 w=1 l=5376
Rline_dis0 xbias.bus_dis vdis0 sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Rline_dis1 xbias.bus_dis vdis1 sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Rline_pw0 xbias.bus_pw vpw0 sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Rline_pw1 xbias.bus_pw vpw1 sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Rline_qb0 xbias.bus_qb vqb0 sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Rline_qb1 xbias.bus_qb vqb1 sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Rline_q0 vq vq0 sky130_fd_pr__res_generic_m2 w=0.5 l=5376
Rline_q1 vq vq1 sky130_fd_pr__res_generic_m2 w=0.5 l=5376
Cline_cas0 vcas0 0 1.79p
Cline_cas1 vcas1 0 1.79p
Cline_dis0 vdis0 0 1.95p
Cline_dis1 vdis1 0 1.95p
Cline_pw0 vpw0 0 1.37p
Cline_pw1 vpw1 0 1.37p
Cline_qb0 vqb0 0 1.25p
Cline_qb1 vqb1 0 1.25p
Cline_q0 vq0 0 2.26p
Cline_q1 vq1 0 2.26p

* ROW LOGIC
* Through a 1 kOhm driver impedance with 200 ps edges. Both rows reset at the
* start, and each row is reset again inside its own select window.
Vrst0 rst0_drive 0 pwl(0 0 {t_reset_end} 0 {t_reset_end+t_edge} {vdd}
+ {t_row0+t_settle} {vdd} {t_row0+t_settle+t_edge} 0
+ {t_row0+t_settle+t_reset} 0 {t_row0+t_settle+t_reset+t_edge} {vdd})
Rrst0 rst0_drive rst_n0 1k
Vrst1 rst1_drive 0 pwl(0 0 {t_reset_end} 0 {t_reset_end+t_edge} {vdd}
+ {t_row1+t_settle} {vdd} {t_row1+t_settle+t_edge} 0
+ {t_row1+t_settle+t_reset} 0 {t_row1+t_settle+t_reset+t_edge} {vdd})
Rrst1 rst1_drive rst_n1 1k
Vsel0 sel0_drive 0 pwl(0 0 {t_row0} 0 {t_row0+t_edge} {vdd}
+ {t_row0+2*t_settle+t_reset+t_read} {vdd} {t_row0+2*t_settle+t_reset+t_read+t_edge} 0)
Rsel0 sel0_drive sel0 1k
Vsel1 sel1_drive 0 pwl(0 0 {t_row1} 0 {t_row1+t_edge} {vdd}
+ {t_row1+2*t_settle+t_reset+t_read} {vdd} {t_row1+2*t_settle+t_reset+t_read+t_edge} 0)
Rsel1 sel1_drive sel1 1k
Vinj inj_drive 0 0
Rinj0 inj_drive inj0 1k
Rinj1 inj_drive inj1 1k

* SENSORS
* 0, 16, 40 and 64 avalanches 100 ns apart, staggered by pixel so that no two
* pixels fire together
Xspad00 spad00 vneg trig00 0 spad
Xspad01 spad01 vneg trig01 0 spad
Xspad10 spad10 vneg trig10 0 spad
Xspad11 spad11 vneg trig11 0 spad
Vtrig00 trig00 0 0
Vtrig01 trig01 0 pulse(0 1 {t_first+t_stagger} 50p 50p 200p 100n 16)
Vtrig10 trig10 0 pulse(0 1 {t_first+2*t_stagger} 50p 50p 200p 100n 40)
Vtrig11 trig11 0 pulse(0 1 {t_first+3*t_stagger} 50p 50p 200p 100n 64)

* COLUMNS
* 2 pF of column wire (estimate), the column's other pixels and its own source
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Ccolumn0 col0 0 2p
Xother0 col0 vdda 0 othercol
Xload0 col0 pd vbn vdd 0 colload
Ccolumn1 col1 0 2p
Xother1 col1 vdda 0 othercol
Xload1 col1 pd vbn vdd 0 colload

* ARRAY UNDER TEST
Xarray vdd 0 sel0 rst_n0 inj0 sel1 rst_n1 inj1
+ col0 vcas0 vdis0 vpw0 vq0 vqb0 col1 vcas1 vdis1 vpw1 vq1 vqb1
+ spad00 spad01 spad10 spad11 array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col0) v(col1) v(sel0) v(sel1) v(rst_n0) v(rst_n1) v(trig00) v(trig01) v(trig10) v(trig11) v(xarray.xpixel00.store) v(xarray.xpixel01.store) v(xarray.xpixel10.store) v(xarray.xpixel11.store)
tran 0.2n $&t_stop 0 1n
let col0 = v(col0)
let col1 = v(col1)
let sel0 = v(sel0)
let sel1 = v(sel1)
let rst_n0 = v(rst_n0)
let rst_n1 = v(rst_n1)
let trig00 = v(trig00)
let trig01 = v(trig01)
let trig10 = v(trig10)
let trig11 = v(trig11)
let store00 = v(xarray.xpixel00.store)
let store01 = v(xarray.xpixel01.store)
let store10 = v(xarray.xpixel10.store)
let store11 = v(xarray.xpixel11.store)
wrdata array.dat col0 col1 sel0 sel1 rst_n0 rst_n1 trig00 trig01 trig10 trig11 store00 store01 store10 store11
.endc
.end
