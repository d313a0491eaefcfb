`timescale 1ns / 1ps

// The flow puts the kit's sky130_fd_sc_hd__dlclkp in place of this module
// (flow/kaytrim_clock_gate.v), so a change here must keep the behaviour of that
// cell, a latch open while clk is low followed by an AND gate.
module kaytrim_clock_gate (
    input  logic clk,
    input  logic stop,
    output logic gated_clk
);

    logic stop_latched;

    // The latch is open while clk is low, so stop, which changes just after a
    // falling edge, reaches the AND gate only while its other input is low.
    always_latch begin
        if (!clk)
            stop_latched <= stop;
    end

    assign gated_clk = clk & ~stop_latched;

endmodule
