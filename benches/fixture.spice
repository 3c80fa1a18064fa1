.include $ROOT/benches/othercol.spice

* SUPPLIES
* The pixel's own VDD and VQ are measured. The array bias generator runs from
* its own sources, since it is shared by the whole array.
Vdd vdd 0 {vdd}
Vq vq 0 {vq}
Vdda vdda 0 {vdd}
Vqa vqa 0 {vq}
Bneg vneg 0 V = {vq} - 12.7 - 0.01*(temper - 27) - {vex}

* ARRAY BIAS
* Zero-volt sources between each line and the pixel read the pixel's own
* draw, which the inject bench repeats for the rest of the row.
.param pw_trim = 0
Xbias vqa vdda 0 vqb_line vpw_line vdis_line vcas_line vbn biasgen pw_trim={pw_trim}
Vsense_qb vqb_line vqb 0
Vsense_pw vpw_line vpw 0
Vsense_dis vdis_line vdis 0
Vsense_cas vcas_line vcas 0

* SENSOR
Xspad spad vneg trig spad

* COLUMN
* 2 pF of column wire (estimate), the column's other pixels and its own source
Ccolumn col 0 2p
Xother col vdda 0 othercol
Xload col pd vbn vdd 0 colload

* PIXEL UNDER TEST
Xpix vdd 0 vq spad vqb inj vpw vdis vcas rst_n sel col pixel
