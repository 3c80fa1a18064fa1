.include $ROOT/benches/othercol.spice

* SUPPLIES
* The pixel's own VDD and VQ are measured. The array bias generator runs from
* its own sources, since it is shared by the whole array, and the other
* pixels' devices lumped in it take their VDD from a third. Their quench
* PMOS carry no static current and stay on the generator's VQ, because on a
* source of their own they raised the hold bench's Newton iterations eight
* times over.
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
Vdda vdda 0 {vdd}
Vqa vqa 0 {vq}
Vddp vddp 0 {vdd}
Bneg vneg 0 V = {vq} - 12.7 - 0.01*(temper - 27) - {vex}

* SUPPLY COLUMN
* VDD and VSS reach the pixel on their metal 5 columns, 8.4 um wide over 256
* pixels of 21.0 um, fed from both ends with the pixel in the middle, so the
* pixel's own current sees two halves of 2688 um in parallel. That holds for
* a row-wide injection too, since every column of the row then carries its
* own pixel alone. The column's other pixels draw their share at the mesh
* node: in the drawn mesh their current spreads into the metal 4 rows, and
* the mesh bench's bright-column solution at tt puts its rise at the middle
* pixel through 0.152 Ohm on VDD and 0.139 Ohm on VSS (vdd_bright_ohm and
* vss_bright_ohm), drawn here as 46.5 um and 42 um of the same metal 5 taken
* out of the halves. Each middle node carries 127.5 times the net's wiring in
* one extracted pixel (33.1 fF on VDD, 73.6 fF on VSS). The zero-volt sources
* read the pixel's own draw, and a bench draws the rest of its column at
* vdd_mesh and vss_mesh, so the measured supply stays the pixel's.
Rdd_mesh vdd vdd_mesh sky130_fd_pr__res_generic_m5 w=8.4 l=46.5 $ VDD, the mesh's share of a bright column
Rdd_top vdd_mesh vdd_line sky130_fd_pr__res_generic_m5 w=8.4 l=2595 $ VDD, met5 8.4 um, 128 x 21.0 um to the top edge less twice the share
Rdd_bottom vdd_mesh vdd_line sky130_fd_pr__res_generic_m5 w=8.4 l=2595 $ VDD, the same to the bottom edge
Cdd_line vdd_line 0 4.216p $ VDD, 127.5 x 33.07 fF
Vsense_dd vdd_line vdd_pixel 0
Rss_mesh 0 vss_mesh sky130_fd_pr__res_generic_m5 w=8.4 l=42 $ VSS, the mesh's share of a bright column
Rss_top vss_mesh vss_line sky130_fd_pr__res_generic_m5 w=8.4 l=2604 $ VSS, met5 8.4 um, 128 x 21.0 um to the top edge less twice the share
Rss_bottom vss_mesh vss_line sky130_fd_pr__res_generic_m5 w=8.4 l=2604 $ VSS, the same to the bottom edge
Css_line vss_line 0 9.388p $ VSS, 127.5 x 73.63 fF
Vsense_ss vss_pixel vss_line 0

* ARRAY BIAS
* Zero-volt sources between each line and the pixel read the pixel's own
* draw, which the inject bench repeats for the rest of the row.
.param pw_trim = 0
Xbias vqa vdda 0 vqb_line vpw_line vdis_line vcas_line vbn vqa vddp biasgen pw_trim={pw_trim}
Vsense_qb vqb_line vqb 0
Vsense_pw vpw_line vpw 0
Vsense_dis vdis_line vdis 0
Vsense_cas vcas_line vcas 0

* SENSOR
Xspad spad vneg trig vss_pixel spad

* COLUMN
* 2 pF of column wire (estimate), the column's other pixels and its own source
Ccolumn col 0 2p
Xother col vddp 0 othercol
Xload col pd vbn vdd 0 colload

* PIXEL UNDER TEST
* The column's sense source reads the follower's current, which the column's
* unselected pixels do not draw.
Xpix vdd_pixel vss_pixel vq spad vqb inj vpw vdis vcas rst_n sel col_pixel pixel
Vsense_col col_pixel col 0
