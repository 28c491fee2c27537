module test_controller (bit_in,
    clk,
    pass,
    rst_n,
    sout,
    test,
    win_hi,
    win_lo,
    scan_in);
 input bit_in;
 input clk;
 output pass;
 input rst_n;
 output sout;
 input test;
 input scan_in;
 input [1:0] win_hi;
 input [1:0] win_lo;

 wire _000_;
 wire \gate.gated_clk ;
 wire clknet_0_clk;
 wire \count[0] ;

 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_3 ();
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__and2_1 _198_ (.A(clknet_0_clk),
    .B(test),
    .X(\gate.gated_clk ));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PN0P_  (.CLK(\gate.gated_clk ),
    .D(_000_),
    .Q(\count[0] ),
    .RESET_B(rst_n));
 sky130_fd_sc_hd__nor2_1 _200_ (.A(win_hi[1]),
    .B(win_lo[0]),
    .Y(_000_));
 sky130_fd_sc_hd__inv_1 _201_ (.A(bit_in),
    .Y(pass));
 assign sout = \count[0] ;
endmodule
