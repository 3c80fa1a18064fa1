.subckt colload COL PD VBN VDD VSS

* CASCODED SINK
* Both gates sit on VBN. The cascode's lower threshold holds the sink's drain near 0.17 V, so the
* sink stays saturated without a second bias line.
Xcascode COL VBN mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.244 as=0.21 pd=2.26 ps=0.84 $ W/L 2.8 keeps COL compliant to 0.33 V at ss_cold, L 0.3 for output resistance, 0.25 um2 of gate
Xsink mid VBN source VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.105 as=0.122 pd=0.42 ps=1.42 $ sets 5 uA, 0.19 um2 of gate so the charge re-formed at release stays under 1 fC

* POWER-DOWN SWITCH
Xswitch source enable VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 4 drops 6 mV at 5 uA, L 0.5 holds its off leakage near 35 pA at ff_hot
Xinvert_p enable PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, loads only the switch gate, L 0.5 for low leakage while PD is high
Xinvert_n enable PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, matched length to the PMOS

* WIRE LOADS
Cwire_source source VSS 0.3f $ wire estimate
Cwire_enable enable VSS 0.3f $ wire estimate
.ends
