// =============================================================================
// kazbo_phase.sv            burst gate and high-side set-reset gate
// =============================================================================
`timescale 1ns / 1ps

module kazbo_phase (
    input  logic clk,
    input  logic rst_n,
    input  logic stop,
    input  logic hs_off,
    input  logic vok,
    input  logic lxhi,
    input  logic pos,
    input  logic settled,
    input  logic expired,
    output logic ls_on,
    output logic hs_on
);

    logic burst;
    logic held;
    logic cyc;
    logic armed;
    logic done;
    logic trip;
    logic finish;

    // ---------------------------------------------------------------------------
    // Burst gate
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) burst <= 1'b0;
        else        burst <= ~stop;

    // The low side takes a copy of ~stop held by a latch that closes at the
    // rising edge, so ls_on has no clock-to-output pulse when burst falls.
    // The product with burst keeps ls_on low during reset.
    always_latch
        if (!clk) held = ~stop;

    assign ls_on = clk & held & burst & hs_off;

    // ---------------------------------------------------------------------------
    // High-side window
    // ---------------------------------------------------------------------------
    assign cyc = burst & ~clk & vok;

    // ---------------------------------------------------------------------------
    // Armed and done states
    // ---------------------------------------------------------------------------
    // Each state is a flop with asynchronous reset, clocked by its set event
    // with D tied high, so the reset dominates and static timing sees the
    // event as a clock. Reset-set latches would be rebuilt from plain latches
    // and gates.
    //
    // An event that is already high when its reset releases is not taken.
    // lxhi is low when the window opens because the low side has held LX down,
    // and settled and expired follow hs_on, so none is high at that moment.
    always_ff @(posedge lxhi or negedge cyc)
        if (!cyc) armed <= 1'b0;
        else      armed <= 1'b1;

    assign trip   = settled & ~pos;
    assign finish = trip | expired;

    always_ff @(posedge finish or negedge armed)
        if (!armed) done <= 1'b0;
        else        done <= 1'b1;

    // ---------------------------------------------------------------------------
    // High-side command
    // ---------------------------------------------------------------------------
    assign hs_on = cyc & armed & ~done;

endmodule
