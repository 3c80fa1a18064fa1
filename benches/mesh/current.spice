mesh current: one pixel's supply currents idle, counting at 1 Mcount/s, and selected
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/spad.spice
.include $ROOT/benches/biasgen.spice

* SUPPLIES
* The pixel's VDD and VSS are read on their own; the bias generator and the
* column source have theirs.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vq vq 0 {vq}
Vdda vdda 0 {vdd}
Vqa vqa 0 {vq}
Bneg vneg 0 V = {vq} - 12.7 - 0.01*(temper - 27) - {vex}
Xbias vqa vdda 0 vqb vpw vdis vcas vbn vqa vdda biasgen

* LOGIC
* Reset to 0.5 us. The pixel idles from 1 to 2 us and counts at 1 Mcount/s
* from 2 to 8 us with the column off, then is read from 8.5 us.
Vrst rst_drive 0 pwl(0 0 0.5u 0 0.5002u {vdd})
Rrst rst_drive rst_n 1k
Vsel sel_drive 0 pwl(0 0 8.5u 0 8.5002u {vdd})
Rsel sel_drive sel 1k
Vpd pd_drive 0 pwl(0 {vdd} 8.5u {vdd} 8.5002u 0)
Rpd pd_drive pd 1k
Vinj inj_drive 0 0
Rinj inj_drive inj 1k

* SENSOR AND COLUMN
Xspad spad vneg trig vss spad
Vtrig trig 0 pulse(0 1 2.5u 50p 50p 200p 1u 6)
Ccolumn col 0 2p
Xload col pd vbn vdda 0 colload
Xpix vdd vss vq spad vqb inj vpw vdis vcas rst_n sel col pixel

.control
set num_threads=1
save vdd#branch vss#branch
tran 0.2n 10.5u 0 1n
meas tran vdd_idle avg vdd#branch from=1u to=2u
meas tran vdd_counting avg vdd#branch from=2u to=8u
meas tran vdd_selected avg vdd#branch from=9.5u to=10.5u
meas tran vss_idle avg vss#branch from=1u to=2u
meas tran vss_counting avg vss#branch from=2u to=8u
meas tran vss_selected avg vss#branch from=9.5u to=10.5u
print vdd_idle vdd_counting vdd_selected vss_idle vss_counting vss_selected
.endc
.end
