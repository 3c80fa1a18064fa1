Noatally wake on a readout sequence, and the first step after release
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/othercol.spice
.include $ROOT/benches/selrow.spice

* Row A's pixel is reset and read, and the column is then powered down for 1 us. PD is released
* as SEL of row A falls and SEL of row B rises, and row B's pixel is at full scale. The same
* sequence is run again from the settled power-down, as after an exposure, with row A selected
* throughout it, which is the state that the powerdown row measures.
.param t_reset_end=0.3u t_entry=0.5u t_release=1.5u t_stop=4.5u t_edge=1n t_logic=0.2n
.param t_event=10u t_move={t_release} pd_start={vdd} pd_entry={vdd}
.csparam vdd={vdd}
.csparam t_release={t_release}
.csparam t_stop={t_stop}
.csparam stop_event={t_release+1.25u}
.csparam event_before={t_release+1u-2n}
.csparam event_after={t_release+1.1u-2n}
.option reltol=1e-4

* Row B's storage node starts by initial condition 128 packet steps below VDD, with the packet
* bench's step at the corner's supply (4.00, 3.98 and 4.26 mV at tt, ss_cold and ff_hot).
.param count_step={vdd < 1.7 ? 3.98e-3 : vdd > 1.9 ? 4.26e-3 : 4.00e-3}
.param full_scale={128*count_step}
.ic v(xpixel_b.store)={vdd-full_scale}

* SUPPLIES
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
* The SPAD anode sits at the excess bias below breakdown at the run's temperature.
Bneg vneg 0 V = {vq} - {vex} - (12.7 + 0.01*(temper - 27))

* ARRAY BIAS
Xbias vq vdd 0 vqb vpw vdis vcas vbn vq vdd biasgen

* ROW A, RESET LEVEL
Xspad_a cathode_a vneg spad_trigger 0 spad
Vtrigger spad_trigger 0 pulse(0 1 {t_event} 50p 50p 200p 100n 2)
Vreset reset_source 0 pwl(0 0 {t_reset_end} 0 {t_reset_end+t_edge} {vdd})
Rreset reset_source rst_n_a 1k
Vselect_a select_a_source 0 pwl(0 {vdd} {t_move} {vdd} {t_move+t_logic} 0)
Rselect_a select_a_source select_a 1k
Xrow_a select_a sel_a other_col vdd 0 selrow
Xpixel_a vdd 0 vq cathode_a vqb inj vpw vdis vcas rst_n_a sel_a col_top pixel

* ROW B, FULL SCALE
Xspad_b cathode_b vneg spad_idle 0 spad
Vidle spad_idle 0 0
Vhold hold_source 0 {vdd}
Rhold hold_source rst_n_b 1k
Vselect_b select_b_source 0 pwl(0 0 {t_move} 0 {t_move+t_logic} {vdd})
Rselect_b select_b_source select_b 1k
Xrow_b select_b sel_b other_col vdd 0 selrow
Xpixel_b vdd 0 vq cathode_b vqb inj vpw vdis vcas rst_n_b sel_b col_top pixel

Vinj inj_source 0 0
Rinj inj_source inj 1k

* COLUMN LINE
* 5376 um of metal 2 in eight sections of 32 pixels, with rows A and B at the top and the
* column load at the foot, where the column output is read
Xcolumn1 col col1 vdd 0 colsection
Xcolumn2 col1 col2 vdd 0 colsection
Xcolumn3 col2 col3 vdd 0 colsection
Xcolumn4 col3 col4 vdd 0 colsection
Xcolumn5 col4 col5 vdd 0 colsection
Xcolumn6 col5 col6 vdd 0 colsection
Xcolumn7 col6 col7 vdd 0 colsection
Xcolumn8 col7 col_top vdd 0 colsection others=30
Xload col pd vbn vdd 0 colload

.subckt colsection FOOT TOP VDD VSS others=32
Rline FOOT TOP sky130_fd_pr__res_generic_m2 w=0.5 l=672 $ 32 pixels at the 21 um pitch
Cwire TOP VSS 250f $ an eighth of the 2 pF column wire
Xother TOP VDD VSS othercol others={others}
.ends

* POWER-DOWN LINE
Vpower_down pd_source 0 pwl(0 {pd_start} {t_entry} {pd_start} {t_entry+t_edge} {pd_entry}
+ {t_release} {pd_entry} {t_release+t_edge} 0)
Rpower_down pd_source pd 1k

* OTHER 255 COLUMNS
* Lumped copies of the column load's devices on the same VBN and PD, so their channels re-form
* from VBN at release. Keep the sizes equal to the column load's. Their columns are held near the
* follower level by the other pixels' output resistance.
Xother_cascode other_col vbn other_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.244 as=0.21 pd=2.26 ps=0.84 m=255
Xother_sink other_mid vbn other_source 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.105 as=0.122 pd=0.42 ps=1.42 m=255
Xother_switch other_source other_enable 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=255
Xother_invert_p other_enable pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=255
Xother_invert_n other_enable pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=255
Vother_level other_level 0 {vdd-0.6}
Rother_follower other_level other_col 30 $ 255 followers in parallel, estimate
Cother_column other_col 0 510p $ column wire estimate, 255 columns

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(pd) v(sel_a) v(sel_b) v(vbn) v(xpixel_a.store)

* READOUT AFTER THE SETTLED POWER-DOWN
tran 0.2n $&t_stop
let col = v(col)
let pd = v(pd)
let sel_a = v(sel_a)
let sel_b = v(sel_b)
wrdata wake_long.dat col pd sel_a sel_b

* VBN DIP AT RELEASE
let before_start = t_release - 200n
let after_end = t_release + 1u
let after_100ns = t_release + 100n
meas tran vbn_before avg v(vbn) from=$&before_start to=$&t_release
meas tran vbn_lowest min v(vbn) from=$&t_release to=$&after_end
meas tran vbn_late find v(vbn) at=$&after_100ns
let vbn_dip_mv = (vbn_before - vbn_lowest)*1000
let vbn_dip_100ns_mv = (vbn_before - vbn_late)*1000
print vbn_dip_mv vbn_dip_100ns_mv

* READOUT AFTER A SHORT POWER-DOWN
alterparam pd_start = 0
reset
tran 0.2n $&t_stop
let col = v(col)
let pd = v(pd)
let sel_a = v(sel_a)
let sel_b = v(sel_b)
wrdata wake.dat col pd sel_a sel_b

* FIRST STEP, 1 US AFTER RELEASE
* Row A stays selected and takes the event, since a storage node on the moving column follows it
* through the follower's gate-source capacitance, which this window would read as a step.
alterparam pd_start = $&vdd
alterparam t_move = 100u
alterparam t_event = 2.5u
reset
tran 0.2n $&stop_event
meas tran released_before find v(xpixel_a.store) at=$&event_before
meas tran released_after find v(xpixel_a.store) at=$&event_after
* Plain variables outlive the plot, which the next run replaces.
let released_mv = (released_before - released_after)*1000
set first_step = $&released_mv

* SAME EVENT WITH THE COLUMN ON THROUGHOUT
alterparam pd_start = 0
alterparam pd_entry = 0
reset
tran 0.2n $&stop_event
meas tran nominal_before find v(xpixel_a.store) at=$&event_before
meas tran nominal_after find v(xpixel_a.store) at=$&event_after

let first_step_mv = $first_step
let nominal_step_mv = (nominal_before - nominal_after)*1000
let first_step_pct = abs(first_step_mv/nominal_step_mv - 1)*100
print first_step_mv nominal_step_mv first_step_pct
.endc
.end
