.subckt frontend VQ VQB SPAD DET INJ VDD VSS

* QUENCH AND RECHARGE
XMq SPAD VQB VQ VQ sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 ; W/L 20 gives 10 uA at |Vgs| near 1.1 V, and the bias generator's diode is the same device

* CLAMP
XMcl SPAD VDD DET VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1 as=1 pd=5 ps=5 ; shortest bin, wide enough for DET to follow an 85 ps avalanche edge

* INJECTION
XMinj SPAD INJ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 ; takes SPAD from rest to the detector trip in 0.39 ns against Mq at ss_cold
.ends frontend
