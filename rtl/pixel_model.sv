// Real-number model of the counting pixel, from its storage node to the column.
`timescale 1ns / 1ps

module pixel_model #(
    // STORAGE NODE
    parameter real RESET_V = 1.79,          // STORE just after RST_N is released
    parameter real STEP_MV = 4.0,           // step near the reset level
    parameter real STEP_CHANGE = 0.0,       // relative change of the step at full scale
    parameter real FULL_SCALE_MV = 512.0,   // drop below RESET_V where STEP_CHANGE applies
    parameter real STORE_MIN_V = 0.6,       // sink cascode leaves saturation, events stop
    parameter real STORE_FF = 200.0,
    parameter real LEAK_RESET_FA = 0.0,     // current out of STORE at the reset level
    parameter real LEAK_FULL_FA = 0.0,      // and at full scale
    parameter real LEAK_STEP_NS = 10.0,

    // FOLLOWER AND COLUMN
    parameter real SF_OFFSET_V = 0.4,
    parameter real SF_GAIN = 0.85,
    parameter real SF_CURVE = 0.0,          // per volt, about SF_OFFSET_V
    parameter real COL_FLOOR_V = 0.35       // column source compliance
) (
    input  logic photon,
    input  logic inj,
    input  logic rst_n,
    input  logic sel,
    output real  col
);

    real store = RESET_V;

    // STEP PER EVENT
    function automatic real step_v(input real level);
        real drop;
        drop = (RESET_V - level) / (FULL_SCALE_MV * 1e-3);
        return STEP_MV * 1e-3 * (1.0 + STEP_CHANGE * drop);
    endfunction

    // LEAKAGE OUT OF STORE
    function automatic real leak_fa(input real level);
        real drop;
        drop = (RESET_V - level) / (FULL_SCALE_MV * 1e-3);
        return LEAK_RESET_FA + (LEAK_FULL_FA - LEAK_RESET_FA) * drop;
    endfunction

    // FOLLOWER TRANSFER
    function automatic real follow(input real level);
        real over;
        over = level - SF_OFFSET_V;
        return SF_GAIN * over + SF_CURVE * over * over;
    endfunction

    function automatic real lower(input real level);
        return (level < STORE_MIN_V) ? STORE_MIN_V : level;
    endfunction

    // RESET
    always @(negedge rst_n) store = RESET_V;

    // EVENTS
    // A photon and an injected pulse remove the same packet.
    always @(posedge photon) if (rst_n) store = lower(store - step_v(store));
    always @(posedge inj) if (rst_n) store = lower(store - step_v(store));

    // DROOP
    // fA times ns over fF is 1e-9 V.
    always #(LEAK_STEP_NS) begin
        if (rst_n) store = lower(store - leak_fa(store) * LEAK_STEP_NS * 1e-9 / STORE_FF);
        else store = RESET_V;
    end

    // COLUMN
    always @* begin
        if (sel && follow(store) > COL_FLOOR_V) col = follow(store);
        else col = COL_FLOOR_V;
    end

endmodule
