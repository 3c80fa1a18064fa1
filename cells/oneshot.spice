.subckt oneshot DET PULSE PULSE_B VPW VDD VSS

* DETECTOR
* The 5 V NMOS lifts the trip to about 0.55 VDD, midway between the avalanche low
* (VQ - 1.2 V) and the clamp's high level. A thin-oxide inverter trips near 0.4 VDD,
* and an lvt PMOS would leak 12 nA at ff_hot.
XMdet_p hit DET VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide because it sees only 1.1 V of drive at ss_cold; L 0.2, since at 0.25 the drawn hit node peaked at 0.84 V on a short avalanche at ss_cold, and 0.18 leaks 2.8 nA at ff_hot
XMdet_n hit DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68 ; ratio to XMdet_p sets the trip

* RESTORER
* Its gate is on busy rather than hit, to keep the detector's slow output node light.
XMrest DET busy VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so an avalanche or Minj overpowers it through the clamp

* SHARPENER
XMsh_p hit_b hit VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up for a low trip on the slow hit node
XMsh_n hit_b hit VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; strong pull-down, same reason

* LATCH
* busy = NAND(hit_b, pulse_n) is the one node that starts the pulse and the delay.
XMbusy_pa busy hit_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives XMpre, XMsw and XMrest, L 0.35 for leakage
XMbusy_pb busy pulse_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same as XMbusy_pa
XMbusy_na busy hit_b busy_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMbusy_nb busy_stack pulse_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same as XMbusy_na
* pulse_n = NAND(timeout_b, busy)
XMpn_pa pulse_n timeout_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; L 0.35 for leakage
XMpn_pb pulse_n busy VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same as XMpn_pa
XMpn_na pulse_n busy pulse_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; doubled for the two-high stack
XMpn_nb pulse_stack timeout_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same as XMpn_na

* STARVED DELAY
* The switch sits above the VPW device, so that device's source never moves and its
* gate sees only the drain step. Its channel charge still takes about 10 fC from C_D
* at each start, which is counted in the 20 ns.
XMpre delay busy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recharges C_D in under 1 ns
XMsw delay busy starve VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drops under 10 mV at 1.7 uA
XMpw starve VPW VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 12 um2 for a 1.2% match, mirrored by the bias generator
* The VPW device's drain is left near the trip level when the switch opens, and it creeps
* down to VSS over several ns through the device's own triode channel. XMclear takes it to
* VSS while timeout is high, so the next event finds the same state however soon it comes.
XMclear starve timeout VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; off before the next start, since the precharge has lowered timeout; L 0.5 for leakage while the pulse runs
XCd delay VSS sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82 ; C_D 18.0 fF, which with the device load and the drawn wiring on delay gives 20 ns at tt

* DELAY THRESHOLD
* The trip is set by XMthr_n against a weak load that conducts only while pulse_n is low.
* An inverter here trips near VDD less the PMOS threshold, whose drift made the step fall
* by 0.19%/K. The NMOS trip drifts the other way and offsets the drift of XMpw's channel
* charge. At the end of the pulse the load turns off before busy falls, and timeout_b
* rises again only after busy has fallen, so the latch cannot fire a second time.
XMthr_p timeout pulse_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 1.9 uA at tt, weak so that the NMOS sets the trip
XMthr_n timeout delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; W/L 0.1 puts the trip near 0.7 V on the 20 ns ramp, 1.7 um2 for a 0.5% share of the spread
XMtb_p timeout_b timeout VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so the slow timeout node trips it early
XMtb_n timeout_b timeout VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; strong, same reason

* OUTPUTS
* PULSE_B comes through two inverters and PULSE through a pass gate and one inverter,
* so the two delays nearly match.
XMq_p pulse_q pulse_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; fast rise, to match the pass gate
XMq_n pulse_q pulse_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
XMob_p PULSE_B pulse_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; drives the sink's driver gates and wire
XMob_n PULSE_B pulse_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; same
XMtg_n pulse_n VDD pulse_n_pass VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, passes the falling edge
XMtg_p pulse_n VSS pulse_n_pass VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; never off, so short L adds no leakage
XMo_p PULSE pulse_n_pass VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; same as XMob_p
XMo_n PULSE pulse_n_pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; same as XMob_n
.ends oneshot
