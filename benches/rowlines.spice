rowlines: SEL and RST_N along a drawn row of 256 pixels, far pixel against the driver
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/selrow.spice

Vdd vdd 0 {vdd}
.csparam supply={vdd}

* DRIVER INPUTS
* SEL rises at 20 ns and RST_N falls at 20 ns, with 200 ps edges through 1 kOhm.
Vsel_in sel_drive 0 pwl(0 0 20n 0 20.2n {vdd})
Rsel_in sel_drive sel_logic 1k
Vrst_in rst_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
Rrst_in rst_drive rst_logic 1k

* ROW DRIVERS
* Eight buf_16 in parallel for SEL, whose row carries about 13 pF of select gates.
Xsel_driver1 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver2 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver3 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver4 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver5 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver6 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver7 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xsel_driver8 sel_logic 0 0 vdd vdd sel_0 sky130_fd_sc_hd__buf_16
Xrst_driver rst_logic 0 0 vdd vdd rst_0 sky130_fd_sc_hd__buf_16

* PIXEL LEVELS UNDER THE GATES
* The select switches sit at a low column level, where their channels form
* earliest on a rising SEL; the reset devices sit at VDD.
Vcolumn column 0 0.4

* ROW LINES
* Eight sections of 32 pixels at the drawn 22.0 um pitch. SEL is the wake
* bench's row line section (benches/selrow.spice). RST_N is 0.14 um of
* metal 1, as drawn, and each section carries the wiring capacitance of its
* 32 pixels on it in the extracted pixel (4.85 fF a pixel) and their reset
* gates, sized as in cells/storage.spice.
.subckt rst_section in out vdd
Rline in out sky130_fd_pr__res_generic_m1 w=0.14 l=704
Cwire out 0 155f
Xgates vdd out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
.ends
Xsel1 sel_0 sel_1 column 0 selsection
Xsel2 sel_1 sel_2 column 0 selsection
Xsel3 sel_2 sel_3 column 0 selsection
Xsel4 sel_3 sel_4 column 0 selsection
Xsel5 sel_4 sel_5 column 0 selsection
Xsel6 sel_5 sel_6 column 0 selsection
Xsel7 sel_6 sel_7 column 0 selsection
Xsel8 sel_7 sel_far column 0 selsection
Xrst1 rst_0 rst_1 vdd rst_section
Xrst2 rst_1 rst_2 vdd rst_section
Xrst3 rst_2 rst_3 vdd rst_section
Xrst4 rst_3 rst_4 vdd rst_section
Xrst5 rst_4 rst_5 vdd rst_section
Xrst6 rst_5 rst_6 vdd rst_section
Xrst7 rst_6 rst_7 vdd rst_section
Xrst8 rst_7 rst_far vdd rst_section

.control
set num_threads=1
save v(sel_logic) v(rst_logic) v(sel_0) v(sel_far) v(rst_0) v(rst_far)
tran 10p 200n
let half = supply/2
let sel_high = 0.95*supply
let rst_low = 0.05*supply
meas tran sel_start when v(sel_logic)=half rise=1
meas tran sel_near when v(sel_0)=sel_high rise=1
meas tran sel_far when v(sel_far)=sel_high rise=1
meas tran rst_start when v(rst_logic)=half fall=1
meas tran rst_near when v(rst_0)=rst_low fall=1
meas tran rst_far when v(rst_far)=rst_low fall=1
let sel_settle_ns = (sel_far - sel_start)*1e9
let sel_near_ns = (sel_near - sel_start)*1e9
let rst_settle_ns = (rst_far - rst_start)*1e9
let rst_near_ns = (rst_near - rst_start)*1e9
print sel_settle_ns sel_near_ns rst_settle_ns rst_near_ns
.endc
.end
