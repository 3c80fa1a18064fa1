lines: resistance of each drawn row and column line over 256 pixels
* Row lines are 256 x 22.0 um long and column lines 256 x 21.0 um, at the
* drawn layer and width. The supply mesh's own segments are in the mesh bench.

Vtest drive 0 {vdd}
.csparam supply={vdd}

Rsel drive sel sky130_fd_pr__res_generic_m3 w=1.5 l=5632
Vsel sel 0 0
Rinj drive inj sky130_fd_pr__res_generic_m3 w=1.0 l=5632
Vinj inj 0 0
Rrst drive rst sky130_fd_pr__res_generic_m1 w=0.14 l=5632
Vrst rst 0 0
Rcol drive col sky130_fd_pr__res_generic_m2 w=0.5 l=5376
Vcol col 0 0
Rvcas drive vcas sky130_fd_pr__res_generic_m2 w=1.0 l=5376
Vvcas vcas 0 0
Rvq drive vq sky130_fd_pr__res_generic_m2 w=0.5 l=5376
Vvq vq 0 0
Rbias drive bias sky130_fd_pr__res_generic_m2 w=0.2 l=5376
Vbias bias 0 0
Rvdd drive vdd_column sky130_fd_pr__res_generic_m5 w=8.4 l=5376
Vvdd vdd_column 0 0

.control
set num_threads=1
op
let sel_ohm = supply/vsel#branch
let inj_ohm = supply/vinj#branch
let rst_n_ohm = supply/vrst#branch
let col_ohm = supply/vcol#branch
let vcas_ohm = supply/vvcas#branch
let vq_ohm = supply/vvq#branch
let bias_ohm = supply/vbias#branch
let supply_column_ohm = supply/vvdd#branch
print sel_ohm inj_ohm rst_n_ohm col_ohm vcas_ohm vq_ohm bias_ohm supply_column_ohm
.endc
.end
