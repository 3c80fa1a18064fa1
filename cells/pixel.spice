.subckt pixel VDD VSS VQ SPAD VQB INJ VPW VDIS VCAS RST_N SEL COL
Xfrontend VQ VQB SPAD DET INJ VDD VSS frontend
Xoneshot DET PULSE PULSE_B VPW VDD VSS oneshot
Xsink PULSE PULSE_B STORE VDIS VCAS VDD VSS sink
Xstorage STORE RST_N VDD VSS storage
Xfollower STORE SEL COL VDD VSS follower
.ends
