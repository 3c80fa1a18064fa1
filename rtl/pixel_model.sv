// Real-number model of the counting pixel, from its storage node to the column.
`timescale 1ns / 1ps

module pixel_model #(
    // STORAGE NODE
    // Defaults are the typical corner's fit on the extracted pixel.
    parameter real RESET_V = 1.8047,        // STORE just after RST_N is released
    parameter real STEP_MV = 4.007,         // step near the reset level
    parameter real STEP_CHANGE = -0.00425,  // relative change of the step at full scale
    parameter real FULL_SCALE_MV = 520.5,   // drop below RESET_V where STEP_CHANGE applies
    parameter real STEP_DELAY_NS = 22.1,    // from the event edge to the step at STORE
    parameter real STORE_MIN_V = 0.5,       // TAIL at ss_cold plus a margin, where the sink stops
    parameter real STORE_FF = 200.0,
    parameter real LEAK_RESET_FA = 1749.0,  // current out of STORE at the reset level
    parameter real LEAK_FULL_FA = 742.0,    // and at full scale

    // FOLLOWER AND COLUMN
    parameter real SF_OFFSET_V = 0.5194,
    parameter real SF_GAIN = 0.8509,        // slope at the reset level
    parameter real SF_CURVE = -0.1056,      // per volt, bow below RESET_V
    parameter real SF_CUBIC = 0.1119,       // per volt squared
    parameter real COL_TAU_NS = 67.6,       // column settling
    parameter real COL_FLOOR_V = 0.35,      // column source compliance
    parameter real TICK_NS = 1.0
) (
    input  logic photon,
    input  logic inj,
    input  logic rst_n,
    input  logic sel,
    output real  col
);

    real store = RESET_V;
    real target;

    initial col = COL_FLOOR_V;

    // STEP PER EVENT
    function automatic real step_v(input real level);
        return STEP_MV * 1e-3 * (1.0 + STEP_CHANGE * (RESET_V - level) / (FULL_SCALE_MV * 1e-3));
    endfunction

    // LEAKAGE OUT OF STORE
    function automatic real leak_fa(input real level);
        real drop;
        drop = (RESET_V - level) / (FULL_SCALE_MV * 1e-3);
        return LEAK_RESET_FA + (LEAK_FULL_FA - LEAK_RESET_FA) * drop;
    endfunction

    // FOLLOWER TRANSFER
    function automatic real follow(input real level);
        real drop;
        drop = RESET_V - level;
        return SF_GAIN * (level - SF_OFFSET_V) + SF_CURVE * drop ** 2 + SF_CUBIC * drop ** 3;
    endfunction

    function automatic real lower(input real level);
        return (level < STORE_MIN_V) ? STORE_MIN_V : level;
    endfunction

    // RESET
    always @(negedge rst_n) store = RESET_V;

    // EVENTS
    // A photon and an injected pulse remove the same packet. The packet lands at
    // the end of the one-shot's pulse, and an edge during that time is lost, as
    // in the pixel's own dead time.
    always @(posedge photon) begin
        if (rst_n) begin
            #(STEP_DELAY_NS);
            if (rst_n) store = lower(store - step_v(store));
        end
    end

    always @(posedge inj) begin
        if (rst_n) begin
            #(STEP_DELAY_NS);
            if (rst_n) store = lower(store - step_v(store));
        end
    end

    // DROOP AND COLUMN SETTLING
    // fA times ns over fF is 1e-9 V.
    always #(TICK_NS) begin
        if (rst_n) store = lower(store - leak_fa(store) * TICK_NS * 1e-9 / STORE_FF);
        else store = RESET_V;

        if (sel && follow(store) > COL_FLOOR_V) target = follow(store);
        else target = COL_FLOOR_V;
        if (COL_TAU_NS > 0.0) col = col + (target - col) * (1.0 - $exp(-TICK_NS / COL_TAU_NS));
        else col = target;
    end

endmodule
