.subckt sink PULSE PULSE_B STORE VDIS VCAS VDD VSS

* STEERED CURRENT SINK
* TAIL sits at VCAS less the cascode Vgs (0.28 V at tt with VCAS 1.2 V). Below about 0.25 V
* Mdis nears the edge of saturation and the packet takes a charge from TAIL, so VCAS must rise at ss_cold.
Xdis TAIL VDIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 12 um2 for a 1.2% current match at 40 nA, mirrored by the bias generator

Xcas_store STORE GATE_STORE TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2.5 um2 so the two cascodes set TAIL within a few mV of each other, since every mV of difference moves about 2 fF of TAIL charge through STORE; L=3 also holds TAIL still against STORE
Xcas_vdd VDD GATE_VDD TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; matched to Xcas_store so TAIL sits at the same level on either side

* GATE DRIVERS
* Each cascode gate is a NAND of its pulse input and the other gate, so a gate falls only
* once the other has risen and TAIL always has a path, whatever the skew of PULSE and PULSE_B.
* The pulse input sits at the foot of each NMOS stack. It resets the floating middle node
* before the feedback device opens, so the first event after a long idle sees no charge sharing.
* Both NANDs run from VCAS in one n-well tied to VCAS.
Xup_store GATE_STORE PULSE_B VCAS VCAS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, fast rise, off by 0.6 V when PULSE_B is at VDD
Xhold_store GATE_STORE GATE_VDD VCAS VCAS sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L=0.35 cuts its idle leakage from VCAS from 4 nA to 16 pA at ff_hot
Xlock_store GATE_STORE GATE_VDD MID_STORE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 ; minimum, shares MID_STORE
Xdn_store MID_STORE PULSE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 ; minimum
Xup_vdd GATE_VDD PULSE VCAS VCAS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; same as Xup_store
Xhold_vdd GATE_VDD GATE_STORE VCAS VCAS sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; same as Xhold_store
Xlock_vdd GATE_VDD GATE_STORE MID_VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71 ; same as Xlock_store
Xdn_vdd MID_VDD PULSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42 ; same as Xdn_store
.ends
