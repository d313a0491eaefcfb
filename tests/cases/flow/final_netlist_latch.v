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
 wire _011_;
 wire \clock_gate.stop_latched ;
 wire \clock_gate.gated_clk ;
 wire \clknet_0_clock_gate.gated_clk ;
 wire \sync[0] ;
 wire \sync[1] ;

 sky130_fd_sc_hd__inv_1 _098_ (.A(net4),
    .Y(net3));
 sky130_fd_sc_hd__clkbuf_16 \clkbuf_0_clock_gate.gated_clk  (.A(\clock_gate.gated_clk ),
    .X(\clknet_0_clock_gate.gated_clk ));
 sky130_fd_sc_hd__dlxtn_1 \clock_gate.stop_latched$_DLATCH_N_  (.D(net4),
    .GATE_N(clk),
    .Q(\clock_gate.stop_latched ));
 sky130_fd_sc_hd__nand2b_1 _087_ (.A_N(\clock_gate.stop_latched ),
    .B(clk),
    .Y(_011_));
 sky130_fd_sc_hd__inv_1 _088_ (.A(_011_),
    .Y(\clock_gate.gated_clk ));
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
