Noatally wake after column power-down, and the first step after release
.include $ROOT/cells/pixel.spice
.include $ROOT/benches/biasgen.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/othercol.spice

* The run starts in the state that the powerdown row measures, with PD high, so the
* operating point is the settled power-down.
.param t_reset_end=0.5u t_release=1.5u t_stop=4.5u t_edge=1n
.param t_event=10u pd_start={vdd}
.csparam t_release={t_release}
.csparam t_stop={t_stop}
.csparam stop_event={t_release+1.25u}
.csparam event_before={t_release+1u-2n}
.csparam event_after={t_release+1.1u-2n}
.option reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
* The SPAD anode sits at the excess bias below breakdown at the run's temperature.
Bneg vneg 0 V = {vq} - {vex} - (12.7 + 0.01*(temper - 27))

* ARRAY BIAS
Xbias vq vdd 0 vqb vpw vdis vcas vbn vq vdd biasgen

* SELECTED PIXEL
Xspad cathode vneg spad_trigger 0 spad
Vtrigger spad_trigger 0 pulse(0 1 {t_event} 50p 50p 200p 100n 2)
Vinj inj_source 0 0
Rinj inj_source inj 1k
Vreset reset_source 0 pwl(0 0 {t_reset_end} 0 {t_reset_end+t_edge} {vdd})
Rreset reset_source rst_n 1k
Vselect select_source 0 {vdd}
Rselect select_source sel 1k
Xpixel vdd 0 vq cathode vqb inj vpw vdis vcas rst_n sel col pixel

* COLUMN
Ccolumn col 0 2p $ column wire estimate
Xother col vdd 0 othercol
Xload col pd vbn vdd 0 colload

* POWER-DOWN LINE
Vpower_down pd_source 0 pwl(0 {pd_start} {t_release} {pd_start} {t_release+t_edge} 0)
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
save v(col) v(pd) v(vbn) v(xpixel.store)

* SETTLING, NO EVENT
tran 0.2n $&t_stop
let col = v(col)
let pd = v(pd)
wrdata wake.dat col pd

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

* FIRST STEP, 1 US AFTER RELEASE
alterparam t_event = 2.5u
reset
tran 0.2n $&stop_event
meas tran released_before find v(xpixel.store) at=$&event_before
meas tran released_after find v(xpixel.store) at=$&event_after
* Plain variables outlive the plot, which the next run replaces.
let released_mv = (released_before - released_after)*1000
set first_step = $&released_mv

* SAME EVENT WITH THE COLUMN ON THROUGHOUT
alterparam pd_start = 0
reset
tran 0.2n $&stop_event
meas tran nominal_before find v(xpixel.store) at=$&event_before
meas tran nominal_after find v(xpixel.store) at=$&event_after

let first_step_mv = $first_step
let nominal_step_mv = (nominal_before - nominal_after)*1000
let first_step_pct = abs(first_step_mv/nominal_step_mv - 1)*100
print first_step_mv nominal_step_mv first_step_pct
.endc
.end
