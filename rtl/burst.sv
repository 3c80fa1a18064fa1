// Injection burst generator for the pixel gain calibration.
`timescale 1ns / 1ns

module burst (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [7:0] count,
    output logic       inj,
    output logic       busy
);

    logic       test_meta;
    logic       test_sync;
    logic       test_last;
    logic [7:0] pulses_left;
    logic [3:0] spacing;
    logic       start;
    logic       fire;

    // TEST_EN SYNCHRONISER
    // The flops reset high, so a rising edge needs TEST_EN seen low after
    // reset, and a reset with TEST_EN held high fires nothing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b1;
            test_sync <= 1'b1;
            test_last <= 1'b1;
        end else begin
            test_meta <= test_en;
            test_sync <= test_meta;
            test_last <= test_sync;
        end
    end

    assign start = test_sync && !test_last;
    assign fire  = busy && spacing == 4'd0 && pulses_left != 8'd0;

    // PULSE TRAIN
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            inj         <= 1'b0;
            pulses_left <= 8'd0;
            spacing     <= 4'd0;
        end else if (!test_sync) begin
            busy        <= 1'b0;
            inj         <= 1'b0;
            pulses_left <= 8'd0;
            spacing     <= 4'd0;
        end else if (start) begin
            busy        <= count != 8'd0;
            inj         <= 1'b0;
            pulses_left <= count;
            spacing     <= 4'd0;
        end else begin
            inj <= fire;
            if (fire)
                pulses_left <= pulses_left - 8'd1;
            if (busy && spacing == 4'd0 && pulses_left == 8'd0)
                busy <= 1'b0;
            if (busy)
                spacing <= spacing + 4'd1;
        end
    end

endmodule

// Co-simulation wrapper with one input and one output vector, since the
// d_cosim port mapping does not keep scalar port order.
// Drive the wrapper's inputs with no unknown level: the clock from d_osc, for
// example, and the other inputs through adc_bridge with in_low equal to
// in_high. ngspice passes an unknown level on to the simulator, where 0 to X
// and X to 1 are two rising edges, so each rising clock edge counts twice
// and the pulses of a burst come 8 clocks apart instead of 16.
module burst_cosim (
    input  logic [10:0] stimulus,  // clk, rst_n, test_en, count[7:0]
    output logic [1:0]  response   // inj, busy
);

    burst core (
        .clk    (stimulus[10]),
        .rst_n  (stimulus[9]),
        .test_en(stimulus[8]),
        .count  (stimulus[7:0]),
        .inj    (response[1]),
        .busy   (response[0])
    );

endmodule
