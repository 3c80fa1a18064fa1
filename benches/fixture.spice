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
* VDD and VSS reach the pixel on their met5 columns, 3.0 um wide over 256
* pixels of 21.0 um, fed from both ends with the pixel in the middle, so each
* rail is two halves of 2688 um in parallel. The metal 4 rows of the mesh are
* left out. Each middle node carries 127.5 times the net's wiring in one
* extracted pixel, the share of the column's other pixels that falls there;
* the figures come from the drawing before its met5 columns. The zero-volt
* sources read the pixel's own draw, and a bench draws the rest of its column
* at vdd_line and vss_line, so the measured supply stays the pixel's.
Rdd_top vdd vdd_line sky130_fd_pr__res_generic_m5 w=3 l=2688 $ VDD, met5 3.0 um, 128 x 21.0 um to the top edge
Rdd_bottom vdd vdd_line sky130_fd_pr__res_generic_m5 w=3 l=2688 $ VDD, met5 3.0 um, 128 x 21.0 um to the bottom edge
Cdd_line vdd_line 0 2.546p $ VDD, 127.5 x 19.97 fF
Vsense_dd vdd_line vdd_pixel 0
Rss_top 0 vss_line sky130_fd_pr__res_generic_m5 w=3 l=2688 $ VSS, met5 3.0 um, 128 x 21.0 um to the top edge
Rss_bottom 0 vss_line sky130_fd_pr__res_generic_m5 w=3 l=2688 $ VSS, met5 3.0 um, 128 x 21.0 um to the bottom edge
Css_line vss_line 0 7.567p $ VSS, 127.5 x 59.35 fF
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
