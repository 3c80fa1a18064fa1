.subckt selrow IN SEL OTHER VDD VSS

* ROW DRIVER
Xdriver IN VSS VSS VDD VDD line0 sky130_fd_sc_hd__buf_16

* ROW LINE
* 5632 um of metal 3 in eight sections of 32 pixels, with the pixel under test at the far end
Xsection1 line0 line1 OTHER VSS selsection
Xsection2 line1 line2 OTHER VSS selsection
Xsection3 line2 line3 OTHER VSS selsection
Xsection4 line3 line4 OTHER VSS selsection
Xsection5 line4 line5 OTHER VSS selsection
Xsection6 line5 line6 OTHER VSS selsection
Xsection7 line6 line7 OTHER VSS selsection
Xsection8 line7 SEL OTHER VSS selsection pixels=31
.ends

.subckt selsection IN OUT OTHER VSS pixels=32
* The select gates of the row's other pixels have drain and source on the other columns. Keep
* their sizes equal to the follower's select switch. The SEL wiring of each pixel (12.34 fF) is
* the extracted pixel's.
Rline IN OUT sky130_fd_pr__res_generic_m3 w=1.5 l=704 $ 32 pixels at the 22 um pitch
Cwire OUT VSS {pixels*12.34e-15}
Xgates OTHER OUT OTHER VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58 m={pixels}
.ends

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
