.subckt othercol COL VDD VSS others=255

* OTHER PIXELS OF THE COLUMN
* Unselected followers and their select switches, lumped. Keep the sizes equal
* to the follower's. Their storage nodes sit at the reset level, which puts
* the highest level on the switches' far side.
Xother_follower VDD VDD other_source VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 m={others}
Xother_select other_source VSS COL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 m={others}

* WIRING
* Each pixel's own wiring on COL and on the follower's source, from the extracted pixel. The
* pixel's other nets are held while it is not selected, so those couplings go to VSS.
Ccoupling_other COL other_source 0.81f m={others} $ COL to the follower's source
Cwire_column COL VSS 5.43f m={others} $ COL to the rest of the pixel
Cwire_other other_source VSS 2.26f m={others} $ follower's source to the rest of the pixel
.ends
