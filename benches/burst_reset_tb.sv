// Reset test of the burst generator and its co-simulation wrapper.
`timescale 1ns / 1ps

module burst_reset_tb;

    localparam real PERIOD_NS  = 10.0;
    localparam int  RUN_CLOCKS = 400;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n;                 // left unknown until the first reset
    logic       test_en = 1'b0;
    logic [7:0] count = 8'd3;
    logic       inj;
    logic       busy;
    logic [1:0] response;

    int  unknown_outputs = 0;
    int  samples = 0;
    bit  reset_applied = 1'b0;

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

    burst dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .test_en(test_en),
        .count  (count),
        .inj    (inj),
        .busy   (busy)
    );

    burst_cosim wrapper (
        .stimulus({clk, rst_n, test_en, count}),
        .response(response)
    );

    // UNKNOWN OUTPUTS
    // Reduction XOR is x when any bit is x or z.
    task automatic sample(input string where);
        samples++;
        if ((^{inj, busy, response}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %.0f ns (%s): INJ %b BUSY %b response %b",
                     $realtime, where, inj, busy, response);
        end
    endtask

    always @(negedge clk)
        if (reset_applied)
            sample("clock");

    always @(inj or busy or response)
        if (reset_applied)
            #0 sample("output edge");

    task automatic assert_reset();
        rst_n = 1'b0;
        #1;
        reset_applied = 1'b1;
        sample("reset asserted");
    endtask

    task automatic release_reset();
        @(posedge clk);
        #3;
        rst_n = 1'b1;
    endtask

    task automatic run_clocks(input int number);
        repeat (number) @(posedge clk);
    endtask

    initial begin
        // Power-up with TEST_EN low, then a burst
        #2;
        assert_reset();
        run_clocks(3);
        release_reset();
        run_clocks(10);
        #3 test_en = 1'b1;
        run_clocks(RUN_CLOCKS);
        #3 test_en = 1'b0;
        run_clocks(10);

        // Reset asserted with the clock stopped must clear at once
        #3 test_en = 1'b1;
        run_clocks(30);
        clock_on = 1'b0;
        #20;
        assert_reset();
        #20;
        clock_on = 1'b1;
        run_clocks(3);
        release_reset();
        run_clocks(RUN_CLOCKS);

        // Reset in mid-burst, TEST_EN held high
        #3 test_en = 1'b0;
        run_clocks(10);
        #3 test_en = 1'b1;
        run_clocks(40);
        #3;
        assert_reset();
        run_clocks(2);
        release_reset();
        run_clocks(RUN_CLOCKS);

        $display("reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Power-up with TEST_EN already high runs in a second copy, so that
    // each starts from unknown flops.
    logic rst_high_n;
    logic inj_high;
    logic busy_high;

    burst powered_high (
        .clk    (clk),
        .rst_n  (rst_high_n),
        .test_en(1'b1),
        .count  (8'd5),
        .inj    (inj_high),
        .busy   (busy_high)
    );

    initial begin
        #2;
        rst_high_n = 1'b0;
        #1;
        repeat (3) @(posedge clk);
        #3;
        rst_high_n = 1'b1;
    end

    always @(negedge clk)
        if (reset_applied && (^{inj_high, busy_high}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %.0f ns (TEST_EN high at power-up): INJ %b BUSY %b",
                     $realtime, inj_high, busy_high);
        end

    initial begin
        #1ms;
        unknown_outputs++;
        $display("UNKNOWN: the reset test did not finish within 1 ms of simulated time");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
