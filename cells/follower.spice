.subckt follower STORE SEL COL VDD VSS

* SOURCE FOLLOWER
Xsf VDD STORE SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; W/L 10 puts the overdrive near zero at 5 uA, and L=0.35 has the lowest threshold of the short lengths, so COL stays above 0.4 V at ss_cold

* SELECT SWITCH
Xsel SOURCE SEL COL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 ; Msf length and about 4.5 times its W/L, enough for triode at the reset level, with COL on the inner region so an unselected pixel adds little to the column
.ends
