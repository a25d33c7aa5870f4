// Hand-written in the form of the flow's final netlist
module iritia_seq (bias_on,
    clk,
    fast,
    hold,
    pd,
    ready,
    rst_n);
 output bias_on;
 input clk;
 output fast;
 output hold;
 input pd;
 output ready;
 input rst_n;

 wire net1;
 wire \state[1] ;
 wire _0_;
 wire tie_lo;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_2 ();
 sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .RESET_B(rst_n),
    .Q(\state[1] ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\state[1] ),
    .Y(_0_));
 /* the HI pin is left open */
 sky130_fd_sc_hd__conb_1 _2_ (.LO(tie_lo));
 sky130_fd_sc_hd__inv_1 _3_ (.A(pd),
    .Y(net1));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(pd));
 sky130_fd_sc_hd__inv_1 _4_ (.A(1'b1),
    .Y(fast));
 assign bias_on = net1;
 assign hold = \state[1] ;
 assign ready = tie_lo;
endmodule
