.subckt injdrive TEST_EN RST_N INJ_NEAR INJ BUSY VDD VSS params: burst_count=16 minj_w=10 minj_l=0.5

* TESTER CLOCK
* The oscillator's control is tied to VDD and its table is flat, so the clock stays at 100 MHz at every corner.
Aclock VDD clock_d tester_clock
.model tester_clock d_osc(cntl_array=[0 3] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=20p fall_delay=20p)

* COUNT REGISTER
Vbit7 bit7 VSS {vdd*(floor(burst_count/128)-2*floor(burst_count/256))}
Vbit6 bit6 VSS {vdd*(floor(burst_count/64)-2*floor(burst_count/128))}
Vbit5 bit5 VSS {vdd*(floor(burst_count/32)-2*floor(burst_count/64))}
Vbit4 bit4 VSS {vdd*(floor(burst_count/16)-2*floor(burst_count/32))}
Vbit3 bit3 VSS {vdd*(floor(burst_count/8)-2*floor(burst_count/16))}
Vbit2 bit2 VSS {vdd*(floor(burst_count/4)-2*floor(burst_count/8))}
Vbit1 bit1 VSS {vdd*(floor(burst_count/2)-2*floor(burst_count/4))}
Vbit0 bit0 VSS {vdd*(burst_count-2*floor(burst_count/2))}

* INPUT BRIDGES
Ainputs [RST_N TEST_EN bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+ [reset_d test_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] input_bridge
.model input_bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p)

* BURST GENERATOR IN ICARUS
* The wrapper burst_cosim is compiled from the project root before any run:
* iverilog -g2012 -s burst_cosim -o build/burst.vvp rtl/burst.sv
Aburst [clock_d reset_d test_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [inj_d busy_d] burst_logic
.model burst_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/burst.vvp"] delay=20p

Aoutputs [inj_d busy_d] [inj_logic BUSY] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* ROW DRIVER
* Four buffers in parallel, since the row carries 256 Minj gates, about 6 pF, and one buf_16 rises in 7 ns at ss_cold.
Xdriver1 inj_logic VSS VSS VDD VDD INJ_NEAR sky130_fd_sc_hd__buf_16
Xdriver2 inj_logic VSS VSS VDD VDD INJ_NEAR sky130_fd_sc_hd__buf_16
Xdriver3 inj_logic VSS VSS VDD VDD INJ_NEAR sky130_fd_sc_hd__buf_16
Xdriver4 inj_logic VSS VSS VDD VDD INJ_NEAR sky130_fd_sc_hd__buf_16

* ROW WIRE
* The drawn met3 row line, 256 pixels of 22.0 um, in eight sections of 32
* pixels, each with its wire capacitance and the Minj gates of its pixels at
* its far end. The near pixel sits at the driver and the pixel under test at
* the far end of the row; their own wiring and gates are in the pixel. A gate
* with drain and source at VSS is the largest load a pixel can present. The
* wiring of 9.43 fF a pixel is the extracted pixel's on INJ.
Rrow1 INJ_NEAR row1 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row1 row1 VSS 292.3f $ INJ, 31 x 9.43 fF
Xload1 VSS row1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=31 $ Minj gates of 31 pixels, with the near pixel the 32nd
Rrow2 row1 row2 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row2 row2 VSS 301.8f $ INJ, 32 x 9.43 fF
Xload2 VSS row2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=32 $ Minj gates of 32 pixels
Rrow3 row2 row3 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row3 row3 VSS 301.8f $ INJ, 32 x 9.43 fF
Xload3 VSS row3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=32 $ Minj gates of 32 pixels
Rrow4 row3 row4 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row4 row4 VSS 301.8f $ INJ, 32 x 9.43 fF
Xload4 VSS row4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=32 $ Minj gates of 32 pixels
Rrow5 row4 row5 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row5 row5 VSS 301.8f $ INJ, 32 x 9.43 fF
Xload5 VSS row5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=32 $ Minj gates of 32 pixels
Rrow6 row5 row6 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row6 row6 VSS 301.8f $ INJ, 32 x 9.43 fF
Xload6 VSS row6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=32 $ Minj gates of 32 pixels
Rrow7 row6 row7 sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row7 row7 VSS 301.8f $ INJ, 32 x 9.43 fF
Xload7 VSS row7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=32 $ Minj gates of 32 pixels
Rrow8 row7 INJ sky130_fd_pr__res_generic_m3 w=1 l=704 $ INJ, met3 1.0 um, 32 x 22.0 um
Cwire_row8 INJ VSS 292.3f $ INJ, 31 x 9.43 fF
Xload8 VSS INJ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={minj_w} l={minj_l} m=31 $ Minj gates of 31 pixels, with the far pixel the 32nd
.ends

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
