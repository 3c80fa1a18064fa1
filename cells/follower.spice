.subckt follower STORE SEL COL VDD VSS

* SOURCE FOLLOWER
* Msf sits in an isolated p-well over deep n-well, tied to SOURCE. Without the
* body effect COL stays above the column source's compliance with margin at
* the 128th count at ss_cold. Msel stays on VSS, since COL can fall far below
* SOURCE while the pixel is not selected and would forward-bias that well.
Xsf VDD STORE SOURCE SOURCE sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; W/L 10 puts the overdrive near zero at 5 uA, and L=0.35 has the lowest threshold of the short lengths

* SELECT SWITCH
Xsel SOURCE SEL COL VSS sky130_fd_pr__nfet_01v8_lvt w=35 l=0.35 nf=7 ad=8.95 as=8.95 pd=43.58 ps=43.58 ; Msf length and ten times its W/L, so it stays in triode at the reset level

* ISOLATED WELL
* The kit's p-well to deep n-well diode stalls the solver at ss_cold, so the
* junction is an estimate of its capacitance for a 16 um2 well (0.5 fF/um2).
Cwell SOURCE VDD 8f ; p-well junction estimate

* WIRE LOADS
Cwire_source SOURCE VSS 0.5f ; wire estimate
.ends
