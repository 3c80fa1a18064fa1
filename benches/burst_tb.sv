// Self-checking testbench of the burst generator driving the pixel model.
`timescale 1ns / 1ps

module burst_tb;

    localparam real PERIOD_NS    = 10.0;
    localparam int  SPACING      = 16;     // clocks from one INJ rise to the next
    localparam int  START_CLOCKS = 4;      // synchroniser, edge detect and INJ register
    localparam int  STOP_CLOCKS  = 3;
    localparam int  QUIET_CLOCKS = 300;    // watched for stray pulses with TEST_EN held high
    localparam real STEP_MV      = 4.1;    // per-pixel gain of the pixel under test
    localparam real SETTLE_NS    = 2000.0; // COL settling before it is read

    // COL tolerance after up to 16 counts. A follower bow k (n s)^2 that
    // just meets the INL limit (2% of full scale, so k near 0.26 /V) moves
    // COL by 1.1 mV from the line of the first step after 16 counts. A 1%
    // step change over full scale adds 0.03 mV, and droop at the hold limit
    // over the 8 us between the two readings 0.3 mV. 1.5 mV is under half of
    // the 3.5 mV COL step, so one pulse too many or too few still fails.
    localparam real COL_TOL_MV   = 1.5;
    localparam int  TOL_COUNTS   = 16;
    localparam real MATCH_TOL_MV = 0.05;  // photon and injected pulse remove one packet

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b1;
    logic [7:0] count = 8'd0;
    logic       inj;
    logic       busy;

    logic       pixel_rst_n = 1'b0;
    logic       photon = 1'b0;
    logic       sel = 1'b0;
    real        col;

    int failures = 0;
    int checks = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    burst dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .test_en(test_en),
        .count  (count),
        .inj    (inj),
        .busy   (busy)
    );

    pixel_model #(.STEP_MV(STEP_MV)) pixel (
        .photon(photon),
        .inj   (inj),
        .rst_n (pixel_rst_n),
        .sel   (sel),
        .col   (col)
    );

    // CHECKS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.0f ns: %s", $realtime, what);
        end
    endtask

    // EDGE RECORDS
    // Every INJ and BUSY edge is kept with its clock number, so each case
    // judges the pulses that fell inside its own window.
    int  cycle = 0;
    int  inj_rise[$];
    int  inj_fall[$];
    int  busy_rise[$];
    int  busy_fall[$];
    real inj_rise_ns[$];
    real inj_fall_ns[$];
    real busy_fall_ns[$];

    always @(posedge clk) cycle++;

    always @(posedge inj) begin
        inj_rise.push_back(cycle);
        inj_rise_ns.push_back($realtime);
    end

    always @(negedge inj) begin
        inj_fall.push_back(cycle);
        inj_fall_ns.push_back($realtime);
    end

    always @(posedge busy) busy_rise.push_back(cycle);

    always @(negedge busy) begin
        busy_fall.push_back(cycle);
        busy_fall_ns.push_back($realtime);
    end

    // Unknown outputs once the first reset has been applied
    bit reset_seen = 1'b0;
    always @(negedge clk)
        if (reset_seen && (^{inj, busy}) === 1'bx)
            check(1'b0, $sformatf("INJ %b BUSY %b unknown", inj, busy));

    function automatic void clear_records();
        inj_rise.delete();
        inj_fall.delete();
        busy_rise.delete();
        busy_fall.delete();
        inj_rise_ns.delete();
        inj_fall_ns.delete();
        busy_fall_ns.delete();
    endfunction

    // STIMULUS HELPERS
    // TEST_EN and reset move 3 ns after a clock edge, as an unsynchronised
    // tester pin would, and never on the edge itself.
    task automatic clocks(input int number);
        repeat (number) @(posedge clk);
    endtask

    task automatic set_test_en(input logic level, output int edge_cycle, output real edge_ns);
        @(posedge clk);
        #3;
        test_en = level;
        edge_cycle = cycle;
        edge_ns = $realtime;
    endtask

    task automatic reset_pixel();
        @(posedge clk);
        #3;
        pixel_rst_n = 1'b0;
        clocks(2);
        #3;
        pixel_rst_n = 1'b1;
        #(SETTLE_NS);
    endtask

    task automatic arm();
        int  edge_cycle;
        real edge_ns;
        if (test_en)
            set_test_en(1'b0, edge_cycle, edge_ns);
        clocks(STOP_CLOCKS + 2);
    endtask

    // PULSE TRAIN
    // The pulses in the records must be exactly `expected`, each one clock
    // wide, SPACING clocks apart, the first within START_CLOCKS of `started`.
    task automatic check_train(input int expected, input int started, input string name);
        check(inj_rise.size() == expected,
              $sformatf("%s: %0d pulses, expected %0d", name, inj_rise.size(), expected));
        check(inj_fall.size() == inj_rise.size(),
              $sformatf("%s: %0d INJ rises but %0d falls", name, inj_rise.size(), inj_fall.size()));
        foreach (inj_rise[i]) begin
            if (i < inj_fall.size())
                check(inj_fall[i] - inj_rise[i] == 1,
                      $sformatf("%s: pulse %0d is %0d clocks wide", name, i + 1, inj_fall[i] - inj_rise[i]));
            if (i > 0)
                check(inj_rise[i] - inj_rise[i - 1] == SPACING,
                      $sformatf("%s: pulse %0d follows the last by %0d clocks", name, i + 1,
                                inj_rise[i] - inj_rise[i - 1]));
        end
        if (expected > 0 && inj_rise.size() > 0)
            check(inj_rise[0] - started <= START_CLOCKS,
                  $sformatf("%s: first pulse %0d clocks after TEST_EN rose", name, inj_rise[0] - started));
    endtask

    // BUSY must rise no later than the first pulse and fall exactly SPACING
    // clocks after the last, once; it must stay low for a burst of none.
    task automatic check_busy(input int expected, input string name);
        if (expected == 0) begin
            check(busy_rise.size() == 0, $sformatf("%s: BUSY rose for a count of 0", name));
            return;
        end
        check(busy_rise.size() == 1 && busy_fall.size() == 1,
              $sformatf("%s: BUSY rose %0d and fell %0d times", name, busy_rise.size(), busy_fall.size()));
        if (busy_rise.size() == 0 || busy_fall.size() == 0 || inj_rise.size() == 0)
            return;
        check(busy_rise[0] <= inj_rise[0],
              $sformatf("%s: BUSY rose %0d clocks after the first pulse", name, busy_rise[0] - inj_rise[0]));
        check(busy_fall[0] - inj_rise[inj_rise.size() - 1] == SPACING,
              $sformatf("%s: BUSY fell %0d clocks after the last pulse", name,
                        busy_fall[0] - inj_rise[inj_rise.size() - 1]));
    endtask

    // COL
    // One photon after a reset gives the model's COL step at the reset
    // level. A burst of up to TOL_COUNTS must move COL by COUNT such steps
    // within COL_TOL_MV. Longer bursts bow further, and 255 counts run STORE
    // past full scale, where no limit bounds the bow, so COL is held instead
    // to the model's own level after COUNT photons at the burst's spacing.
    real col_step_mv;

    task automatic measure_step();
        real col_reset;
        reset_pixel();
        col_reset = col;
        fire_photons(1);
        #(SETTLE_NS);
        col_step_mv = (col_reset - col) * 1000.0;
        $display("pixel model: COL %.2f mV at reset, step %.3f mV", col_reset * 1000.0, col_step_mv);
        check(col_step_mv > 2.0 * COL_TOL_MV,
              $sformatf("model: a %.3f mV COL step is too small to count against", col_step_mv));
    endtask

    task automatic fire_photons(input int events);
        repeat (events) begin
            @(posedge clk);
            #3 photon = 1'b1;
            #5 photon = 1'b0;
            clocks(SPACING - 1);
        end
    endtask

    task automatic check_col(input real col_before, input int pulses, input string name);
        real col_mv;
        real expected_mv;
        real tolerance_mv;
        #(SETTLE_NS);
        col_mv = col * 1000.0;
        if (pulses <= TOL_COUNTS) begin
            expected_mv = col_before * 1000.0 - pulses * col_step_mv;
            tolerance_mv = COL_TOL_MV;
        end else begin
            reset_pixel();
            clocks(START_CLOCKS);
            fire_photons(pulses);
            clocks(QUIET_CLOCKS + 1);
            #(SETTLE_NS);
            expected_mv = col * 1000.0;
            tolerance_mv = MATCH_TOL_MV;
        end
        check(col_mv > expected_mv - tolerance_mv && col_mv < expected_mv + tolerance_mv,
              $sformatf("%s: COL at %.2f mV, expected %.2f mV within %.2f mV", name, col_mv,
                        expected_mv, tolerance_mv));
    endtask

    // CASES
    task automatic burst_case(input int pulses);
        string name;
        int    started;
        real   started_ns;
        real   col_before;
        name = $sformatf("count %0d", pulses);
        arm();
        count = pulses[7:0];
        reset_pixel();
        col_before = col;
        clear_records();
        set_test_en(1'b1, started, started_ns);

        // COUNT is sampled at the start, so later changes must not matter
        clocks(START_CLOCKS + 1);
        count = ~count;

        clocks(pulses * SPACING + QUIET_CLOCKS);
        check_train(pulses, started, name);
        check_busy(pulses, name);
        check(busy == 1'b0, $sformatf("%s: BUSY still high", name));
        check_col(col_before, pulses, name);
    endtask

    // TEST_EN falls `late` clocks after the second pulse, at every phase of
    // the spacing count.
    task automatic stop_case(input int late);
        string name;
        int    started;
        int    stopped;
        real   started_ns;
        real   stopped_ns;
        real   limit_ns;
        name = $sformatf("TEST_EN falling %0d clocks after pulse 2", late);
        arm();
        count = 8'd16;
        clear_records();
        set_test_en(1'b1, started, started_ns);
        while (inj_rise.size() < 2)
            @(posedge clk);
        clocks(late);
        set_test_en(1'b0, stopped, stopped_ns);
        clocks(QUIET_CLOCKS);

        limit_ns = stopped_ns + STOP_CLOCKS * PERIOD_NS;
        check(inj_rise.size() >= 2, $sformatf("%s: %0d pulses", name, inj_rise.size()));
        foreach (inj_rise_ns[i])
            check(inj_rise_ns[i] < limit_ns,
                  $sformatf("%s: pulse %0d rose %.1f ns after the fall", name, i + 1,
                            inj_rise_ns[i] - stopped_ns));
        foreach (inj_fall_ns[i])
            check(inj_fall_ns[i] <= limit_ns,
                  $sformatf("%s: pulse %0d fell %.1f ns after the fall", name, i + 1,
                            inj_fall_ns[i] - stopped_ns));
        check(inj === 1'b0, $sformatf("%s: INJ not low", name));
        check(busy === 1'b0, $sformatf("%s: BUSY not low", name));
        check(busy_fall_ns.size() == 1 && busy_fall_ns[0] <= limit_ns,
              $sformatf("%s: BUSY not low within %0d clocks", name, STOP_CLOCKS));
        check_train(inj_rise.size(), started, name);
    endtask

    // Reset in mid-burst with TEST_EN held high fires nothing more, and the
    // generator runs a full burst once TEST_EN has been low again.
    task automatic reset_case();
        string name;
        int    started;
        real   started_ns;
        real   col_before;
        int    fired;
        name = "reset in mid-burst";
        arm();
        count = 8'd16;
        reset_pixel();
        col_before = col;
        clear_records();
        set_test_en(1'b1, started, started_ns);
        while (inj_rise.size() < 5) begin
            @(posedge inj);
            #2;
        end

        // Reset lands 2 ns into pulse 5
        rst_n = 1'b0;
        #1;
        check(inj === 1'b0 && busy === 1'b0,
              $sformatf("%s: INJ %b BUSY %b not cleared at once", name, inj, busy));
        clocks(3);
        #3;
        rst_n = 1'b1;
        fired = inj_rise.size();
        check(fired == 5, $sformatf("%s: %0d pulses before reset", name, fired));

        clocks(QUIET_CLOCKS);
        check(inj_rise.size() == fired,
              $sformatf("%s: %0d pulses after reset with TEST_EN high", name, inj_rise.size() - fired));
        check(busy_rise.size() == 1, $sformatf("%s: BUSY rose again after reset", name));
        check_col(col_before, fired, name);

        name = "burst after reset";
        arm();
        clear_records();
        set_test_en(1'b1, started, started_ns);
        clocks(16 * SPACING + QUIET_CLOCKS);
        check_train(16, started, name);
        check_busy(16, name);
    endtask

    // MAIN
    initial begin
        int  started;
        real started_ns;

        // Power-up with TEST_EN already high fires nothing
        clocks(5);
        #3;
        rst_n = 1'b1;
        reset_seen = 1'b1;
        pixel_rst_n = 1'b1;
        sel = 1'b1;
        count = 8'd16;
        clocks(QUIET_CLOCKS);
        check(inj_rise.size() == 0,
              $sformatf("power-up with TEST_EN high: %0d pulses", inj_rise.size()));
        check(busy_rise.size() == 0, "power-up with TEST_EN high: BUSY rose");

        measure_step();
        burst_case(0);
        burst_case(1);
        burst_case(16);
        burst_case(255);
        reset_case();
        for (int late = 0; late < SPACING; late++)
            stop_case(late);

        // TEST_EN falling during BUSY's tail after the last pulse
        arm();
        count = 8'd1;
        clear_records();
        set_test_en(1'b1, started, started_ns);
        while (inj_rise.size() < 1)
            @(posedge clk);
        clocks(8);
        set_test_en(1'b0, started, started_ns);
        #(STOP_CLOCKS * PERIOD_NS);
        check(busy === 1'b0, "TEST_EN falling in BUSY's tail: BUSY not low");

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound on simulated time, in case a wait never ends
    initial begin
        #2ms;
        failures++;
        $display("FAIL: the bench did not finish within 2 ms of simulated time");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
