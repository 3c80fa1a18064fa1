.subckt biasgen VQ VDD VSS VQB VPW VDIS VCAS VBN VQ_ARRAY VDD_ARRAY pw_trim=0

.param iref = 0.5u

* REFERENCE
* One reference feeds every line through identical 0.5 uA units, so the packet
* follows the unit counts of the VDIS and VPW branches (I_DIS/I_PW = 1/42.5).
* Units of one size keep the kit's size bins out of the ratios, and their
* 128 um2 keep the generator's own mismatch, common to the whole array, well
* under the pixel spread.
Iref pref VSS {iref}
XP0 pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VDIS, 2 UNITS INTO 25 MDIS REPLICAS
XPd1 gdis pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPd2 gdis pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNd1 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd2 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd3 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd4 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd5 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd6 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd7 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd8 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd9 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd10 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd11 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd12 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd13 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd14 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd15 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd16 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd17 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd18 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd19 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd20 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd21 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd22 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd23 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd24 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNd25 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* VPW, 34 UNITS INTO 10 REPLICAS OF THE ONE-SHOT DEVICE
XPw1 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw2 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw3 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw4 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw5 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw6 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw7 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw8 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw9 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw10 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw11 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw12 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw13 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw14 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw15 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw16 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw17 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw18 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw19 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw20 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw21 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw22 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw23 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw24 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw25 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw26 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw27 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw28 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw29 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw30 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw31 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw32 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw33 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPw34 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNw1 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw2 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw3 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw4 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw5 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw6 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw7 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw8 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw9 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNw10 gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Extra diode current for the zero-width extrapolation runs; zero otherwise
Ipwtrim VDD gpw {10*pw_trim}

* VCAS, 578 UNITS INTO 7225 CASCODE REPLICAS ON AN LVT DIODE
* The pixel's tail node sits at this diode's voltage, 0.27 V at ff_hot to 0.44 V
* at ss_cold, enough for Mdis to stay saturated.
* VCAS also charges the cascode gates, 23 to 33 fC a pixel at each event, and a
* diode only sinks. The branch runs at 289 uA, the power-down share of 5 nA a
* pixel less the other branches' 39 uA, at the pixel cascode's current density.
* A column whose every pixel counts at 10 Mcount/s takes 59 to 86 uA of it.
* The m= copies share one mismatch draw, which here only moves VCAS for the
* whole array.
XPc1 gcas pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=578
XNc1 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1445
XNc2 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1445
XNc3 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1445
XNc4 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1445
XNc5 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1445
XNct ctail ctail VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6 m=578

* VQB, REPLICA OF THE QUENCH PMOS AT ABOUT 10 UA
XPq1 gqn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNq0 gqn gqn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNq1 gqb gqn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMqr gqb gqb VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* VBN, 20 UNITS INTO 2 REPLICAS OF THE COLUMN SINK
* Each replica is the column source's own stack, with its power-down switch on.
XPb1 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb2 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb3 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb4 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb5 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb6 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb7 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb8 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb9 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb10 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb11 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb12 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb13 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb14 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb15 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb16 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb17 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb18 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb19 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb20 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNbc1 gbn gbn bmid1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.244 as=0.21 pd=2.26 ps=0.84
XNbs1 bmid1 gbn bsrc1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.105 as=0.122 pd=0.42 ps=1.42
XNbw1 bsrc1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbc2 gbn gbn bmid2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.244 as=0.21 pd=2.26 ps=0.84
XNbs2 bmid2 gbn bsrc2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.105 as=0.122 pd=0.42 ps=1.42
XNbw2 bsrc2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GENERATOR DECOUPLING
XCdqb gqb VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdpw gpw VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCddis gdis VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdcas gcas VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCdbn gbn VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rlbn gbn VBN sky130_fd_pr__res_generic_m1 w=0.14 l=2560

* EDGE BUS
* Each pixel line runs down its own column from a bus along the array edge, so
* only the bus sees a whole row. The bus is 5.63 mm of 10 um met3 with its
* decoupling at the far end. VCAS and VPW need 1 nF each, because the row's
* charge stays on the bus for the rest of the pulse and moves the packet.
Rbus_qb gqb bus_qb sky130_fd_pr__res_generic_m3 w=10 l=5632
Rbus_pw gpw bus_pw sky130_fd_pr__res_generic_m3 w=10 l=5632
Rbus_dis gdis bus_dis sky130_fd_pr__res_generic_m3 w=10 l=5632
Rbus_cas gcas bus_cas sky130_fd_pr__res_generic_m3 w=10 l=5632
XCbus_qb bus_qb VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
XCbus_pw bus_pw VSS sky130_fd_pr__cap_mim_m3_1 w=707 l=707
XCbus_dis bus_dis VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
XCbus_cas bus_cas VSS sky130_fd_pr__cap_mim_m3_1 w=707 l=707

* COLUMN OF THE PIXEL UNDER TEST
Xcolumn bus_qb bus_pw bus_dis bus_cas VQB VPW VDIS VCAS VQ_ARRAY VDD_ARRAY VSS biascolumn

* OTHER 255 COLUMNS OF THE ROW
* The 255 drawn column lines in parallel, with their 65280 pixels' bias-pin
* devices lumped at the far end and their wire capacitance, 65280 times the
* extracted pixel's, split half at each end. The inject bench draws the rest
* of the row's charge there, at rest_qb to rest_cas.
Rrest_qb bus_qb rest_qb sky130_fd_pr__res_generic_m2 w=0.2 l=5376 m=255 $ VQB, 255 lines of met2 0.2 um, 256 x 21.0 um
Rrest_pw bus_pw rest_pw sky130_fd_pr__res_generic_m2 w=0.2 l=5376 m=255 $ VPW, 255 lines of met2 0.2 um, 256 x 21.0 um
Rrest_dis bus_dis rest_dis sky130_fd_pr__res_generic_m2 w=0.2 l=5376 m=255 $ VDIS, 255 lines of met2 0.2 um, 256 x 21.0 um
Rrest_cas bus_cas rest_cas sky130_fd_pr__res_generic_m2 w=1 l=5376 m=255 $ VCAS, 255 lines of met2 1.0 um, 256 x 21.0 um
Crest_qb_near bus_qb VSS 144.6p $ VQB, half of 65280 x 4.431 fF
Crest_qb_far rest_qb VSS 144.6p $ VQB, half of 65280 x 4.431 fF
Crest_pw_near bus_pw VSS 153.6p $ VPW, half of 65280 x 4.707 fF
Crest_pw_far rest_pw VSS 153.6p $ VPW, half of 65280 x 4.707 fF
Crest_dis_near bus_dis VSS 231.8p $ VDIS, half of 65280 x 7.101 fF
Crest_dis_far rest_dis VSS 231.8p $ VDIS, half of 65280 x 7.101 fF
Crest_cas_near bus_cas VSS 197.9p $ VCAS, half of 65280 x 6.062 fF
Crest_cas_far rest_cas VSS 197.9p $ VCAS, half of 65280 x 6.062 fF
XLrest_dis rest_tail rest_dis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=65280
XLrest_cas VDD_ARRAY rest_cas rest_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=65280
XLrest_pw VSS rest_pw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=65280
XLrest_qb VQ_ARRAY rest_qb VQ_ARRAY VQ_ARRAY sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 m=65280
.ends

.subckt biascolumn BUS_QB BUS_PW BUS_DIS BUS_CAS VQB VPW VDIS VCAS VQ_ARRAY VDD_ARRAY VSS

* COLUMN LINES
* The drawn met2 column lines, 256 pixels of 21.0 um, from the edge bus to a
* pixel at the far end, with the column's other 255 pixels lumped there. Their
* wire capacitance is the net's wiring in one extracted pixel (the Cw
* capacitors of the pixel's extraction) times 255, split half at each end of
* the line. Their bias-pin devices are the pixel's own (Mdis and the idle
* cascode on VCAS, the VPW device idle in triode, the quench PMOS), so the
* lines carry the real gate load.
Rlqb BUS_QB VQB sky130_fd_pr__res_generic_m2 w=0.2 l=5376 $ VQB, met2 0.2 um, 256 x 21.0 um
Rlpw BUS_PW VPW sky130_fd_pr__res_generic_m2 w=0.2 l=5376 $ VPW, met2 0.2 um, 256 x 21.0 um
Rldis BUS_DIS VDIS sky130_fd_pr__res_generic_m2 w=0.2 l=5376 $ VDIS, met2 0.2 um, 256 x 21.0 um
Rlcas BUS_CAS VCAS sky130_fd_pr__res_generic_m2 w=1 l=5376 $ VCAS, met2 1.0 um, 256 x 21.0 um
Cline_qb_near BUS_QB VSS 565f $ VQB, half of 255 x 4.431 fF
Cline_qb_far VQB VSS 565f $ VQB, half of 255 x 4.431 fF
Cline_pw_near BUS_PW VSS 600f $ VPW, half of 255 x 4.707 fF
Cline_pw_far VPW VSS 600f $ VPW, half of 255 x 4.707 fF
Cline_dis_near BUS_DIS VSS 905f $ VDIS, half of 255 x 7.101 fF
Cline_dis_far VDIS VSS 905f $ VDIS, half of 255 x 7.101 fF
Cline_cas_near BUS_CAS VSS 773f $ VCAS, half of 255 x 6.062 fF
Cline_cas_far VCAS VSS 773f $ VCAS, half of 255 x 6.062 fF
XLcol_dis col_tail VDIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=255
XLcol_cas VDD_ARRAY VCAS col_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=255
XLcol_pw VSS VPW VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=255
XLcol_qb VQ_ARRAY VQB VQ_ARRAY VQ_ARRAY sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 m=255
.ends
