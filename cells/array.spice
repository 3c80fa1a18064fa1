.subckt array VDD VSS SEL0 RST_N0 INJ0 SEL1 RST_N1 INJ1
+ COL0 VCAS0 VDIS0 VPW0 VQ0 VQB0 COL1 VCAS1 VDIS1 VPW1 VQ1 VQB1
+ SPAD00 SPAD01 SPAD10 SPAD11

* ROW 0
Xpixel00 VDD VSS VQ0 SPAD00 VQB0 INJ0 VPW0 VDIS0 VCAS0 RST_N0 SEL0 COL0 pixel
Xpixel01 VDD VSS VQ1 SPAD01 VQB1 INJ0 VPW1 VDIS1 VCAS1 RST_N0 SEL0 COL1 pixel

* ROW 1
Xpixel10 VDD VSS VQ0 SPAD10 VQB0 INJ1 VPW0 VDIS0 VCAS0 RST_N1 SEL1 COL0 pixel
Xpixel11 VDD VSS VQ1 SPAD11 VQB1 INJ1 VPW1 VDIS1 VCAS1 RST_N1 SEL1 COL1 pixel
.ends
