module kaytrim_cal (cal,
    clk,
    cmp,
    done,
    round,
    rst_n,
    trim);
 output cal;
 input clk;
 input cmp;
 output done;
 output round;
 input rst_n;
 output [5:0] trim;

 wire net;
 wire net3;
 wire net4;
 wire net12;
 wire \clock_gate.gated_clk ;
 wire \clknet_0_clock_gate.gated_clk ;
 wire \sync[0] ;
 wire \sync[1] ;

 sky130_fd_sc_hd__inv_1 _098_ (.A(net4),
    .Y(net3));
 sky130_fd_sc_hd__clkbuf_16 \clkbuf_0_clock_gate.gated_clk  (.A(\clock_gate.gated_clk ),
    .X(\clknet_0_clock_gate.gated_clk ));
 sky130_fd_sc_hd__dlclkp_1 \clock_gate.gate  (.GATE(net3),
    .GCLK(\clock_gate.gated_clk ),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtn_1 \sync[0]$_DFF_NN0_  (.D(net),
    .Q(\sync[0] ),
    .RESET_B(net12),
    .CLK_N(\clknet_0_clock_gate.gated_clk ));
 sky130_fd_sc_hd__conb_1 \sync[0]$_DFF_NN0__1  (.HI(net));
 sky130_fd_sc_hd__dfrtn_1 \sync[1]$_DFF_NN0_  (.D(\sync[0] ),
    .Q(\sync[1] ),
    .RESET_B(net12),
    .CLK_N(\clknet_0_clock_gate.gated_clk ));
endmodule
