.subckt othercol COL VDD VSS

* OTHER 255 PIXELS OF THE COLUMN
* Unselected followers and their select switches, lumped. Keep the sizes equal
* to the follower's. Their storage nodes sit at the reset level, which puts
* the highest level on the switches' far side.
Xother_follower VDD VDD other_source VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=255
Xother_select other_source VSS COL VSS sky130_fd_pr__nfet_01v8_lvt w=35 l=0.35 nf=7 ad=8.95 as=8.95 pd=43.58 ps=43.58 m=255
Cwire_other other_source VSS 0.5f m=255 $ wire estimate of each unselected follower source
.ends
