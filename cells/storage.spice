.subckt storage STORE RST_N VDD VSS

* STORAGE CAPACITOR
Xcs STORE VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; 200 fF at 2 fF/um2, met3 plate on VSS because it faces the routing

* RESET
Xrst STORE RST_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; thick oxide at minimum W for little release charge, L=1 because L=0.5 leaks 8 pA into STORE at ff_hot
.ends
