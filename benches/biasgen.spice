.subckt biasgen VQ VDD VSS STBY VQB VPW VDIS VCAS VBN

.param iref = 0.5u

* REFERENCE
* One reference feeds every line, so the packet follows the unit counts of
* the VDIS and VPW branches (I_DIS/I_PW = 1/45).
Iref pref VSS {iref}
XP0 pref pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDIS, 2 UNITS INTO 10 MDIS REPLICAS
XPd1 gdis pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd2 gdis pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd1 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd2 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd3 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd4 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd5 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd6 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd7 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd8 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd9 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
XNd10 gdis gdis VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
* Standby grounds VDIS only. VPW stays up, so an avalanche in standby still
* ends its pulse and nothing is steered when the array wakes.
XNstby gdis STBY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VPW, 9 UNITS INTO ONE REPLICA OF THE ONE-SHOT DEVICE
XPw1 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw2 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw3 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw4 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw5 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw6 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw7 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw8 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPw9 gpw pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNw gpw gpw VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VCAS, CASCODE REPLICAS ON AN LVT DIODE
* The pixel's tail node sits at this diode's voltage, about 0.3 V at tt.
XPc1 gcas pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc1 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc2 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc3 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc4 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc5 gcas gcas ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNct ctail ctail VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VQB, REPLICA OF THE QUENCH PMOS AT 10 UA
XPq1 gqn pref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNq0 gqn gqn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNq1 gqb gqn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMqr gqb gqb VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN, REPLICA OF THE COLUMN SINK AT 5 UA
XPb1 gbn pref VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNb gbn gbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINES TO THE PIXEL
* Decoupling at the generator, then a column-long met1 line (estimate: 2.56 mm
* of 0.14 um met1), then the other pixels' static gate load (estimate).
XCdqb gqb VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdpw gpw VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCddis gdis VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdcas gcas VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCdbn gbn VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Rlqb gqb VQB sky130_fd_pr__res_generic_m1 w=0.14 l=2560
Rlpw gpw VPW sky130_fd_pr__res_generic_m1 w=0.14 l=2560
Rldis gdis VDIS sky130_fd_pr__res_generic_m1 w=0.14 l=2560
Rlcas gcas VCAS sky130_fd_pr__res_generic_m1 w=0.14 l=2560
Rlbn gbn VBN sky130_fd_pr__res_generic_m1 w=0.14 l=2560
Cload_qb VQB VSS 0.5p
Cload_pw VPW VSS 1p
Cload_dis VDIS VSS 1p
Cload_cas VCAS VSS 1p
.ends
