// The kit's integrated clock gate stands in for rtl/kaytrim_clock_gate.sv in the flow,
// because synthesis maps that latch and AND gate to separate cells (dlxtn_1, nand2b_1).
module kaytrim_clock_gate (
    input  clk,
    input  stop,
    output gated_clk
);

    wire enable = ~stop;

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

endmodule
