// Tester's gain calibration of a pixel array, through the real-number pixel model.
`timescale 1ns / 1ps

module calibration_cell #(
    parameter int  INDEX = 0,
    parameter real STEP_MV = 4.0
) (
    input logic photon,
    input logic inj,
    input logic rst_n,
    input logic sel,
    input logic take_before,
    input logic take_after,
    input int   count,
    input int   file
);

    real col;
    real col_before;

`ifdef TICK_NS
    pixel_model #(.STEP_MV(STEP_MV), .TICK_NS(`TICK_NS)) pixel (
`else
    pixel_model #(.STEP_MV(STEP_MV)) pixel (
`endif
        .photon(photon),
        .inj   (inj),
        .rst_n (rst_n),
        .sel   (sel),
        .col   (col)
    );

    always @(posedge take_before) col_before = col;
    always @(posedge take_after) $fdisplay(file, "%0d,%0d,%.9f,%.9f", INDEX, count, col_before, col);

endmodule

module calibration_array;

    localparam int PIXELS = `PIXELS;
    localparam int BURSTS = 5;
    localparam int EXPOSURE = 100;
    localparam real CLOCK_NS = 10.0;     // burst generator at 100 MHz
    localparam real PHOTON_NS = 100.0;   // exposure events 100 ns apart
    localparam real SETTLE_NS = 1000.0;  // COL settling before each reading

    int counts [BURSTS] = '{0, 32, 64, 96, 128};

    logic clk = 1'b0;
    logic tester_rst_n = 1'b0;
    logic test_en = 1'b0;
    logic [7:0] burst_count = 8'd0;
    logic inj;
    logic busy;

    logic photon = 1'b0;
    logic rst_n = 1'b0;
    logic sel = 1'b0;
    logic take_before = 1'b0;
    logic take_after = 1'b0;
    int count = 0;
    int file = 0;
    int pulses = 0;
    string raw_path;
    string exposure_path;

    always #(CLOCK_NS / 2) clk = ~clk;
    always @(posedge inj) pulses++;

    // WATCHDOG
    // The whole run takes about 75 us of simulated time.
    initial #200_000 $fatal(1, "calibration array still running at 200 us");

    burst generator (
        .clk    (clk),
        .rst_n  (tester_rst_n),
        .test_en(test_en),
        .count  (burst_count),
        .inj    (inj),
        .busy   (busy)
    );

    `include "cells.svh"

    // ONE READING
    // Select, reset, read COL, run the events, read COL again with SEL still high.
    task automatic reading(input int events, input bit injected);
        int limit;

        sel = 1'b1;
        rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #(SETTLE_NS) take_before = 1'b1;
        #10 take_before = 1'b0;
        pulses = 0;
        count = events;

        if (injected) begin
            @(negedge clk) begin
                burst_count = events[7:0];
                test_en = 1'b1;
            end
            // the synchroniser takes three clocks, and a burst 16 clocks a pulse
            repeat (8) @(posedge clk);
            limit = 16 * events + 32;
            while (busy && limit > 0) begin
                @(posedge clk);
                limit--;
            end
            if (busy) $fatal(1, "burst of %0d still busy after %0d clocks", events, 16 * events + 40);
            @(negedge clk) test_en = 1'b0;
            repeat (8) @(posedge clk);
        end else begin
            repeat (events) begin
                #(PHOTON_NS / 2) photon = 1'b1;
                #2 photon = 1'b0;
                #(PHOTON_NS / 2 - 2);
            end
        end

        if (pulses != (injected ? events : 0))
            $fatal(1, "%0d injected pulses for a burst of %0d", pulses, events);
        #(SETTLE_NS) take_after = 1'b1;
        #10 take_after = 1'b0;
        #10 sel = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("raw=%s", raw_path) || !$value$plusargs("exposure=%s", exposure_path))
            $fatal(1, "give +raw=FILE and +exposure=FILE");
        #100 tester_rst_n = 1'b1;

        // BURSTS
        file = $fopen(raw_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", raw_path);
        $fdisplay(file, "pixel,count,col_before_v,col_after_v");
        for (int burst = 0; burst < BURSTS; burst++) reading(counts[burst], 1'b1);
        #10 $fdisplay(file, "end,%0d", PIXELS * BURSTS);
        $fclose(file);

        // EXPOSURE
        file = $fopen(exposure_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", exposure_path);
        $fdisplay(file, "pixel,count,col_before_v,col_after_v");
        reading(EXPOSURE, 1'b0);
        #10 $fdisplay(file, "end,%0d", PIXELS);
        $fclose(file);

        $display("calibration array finished at %0.1f us", $realtime / 1000.0);
        $finish;
    end

endmodule
