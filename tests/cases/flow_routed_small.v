module lfsr_counter (CLKL, RSTN, STATE);
 input CLKL;
 input RSTN;
 output [13:0] STATE;

 wire net1;
 wire _02_;

 sg13g2_dfrbpq_1 \STATE[0]$_DFF_NN0_  (.RESET_B(net1),
    .D(STATE[13]),
    .Q(STATE[0]),
    .CLK(_02_));
 sg13g2_buf_2 fanout1 (.A(RSTN),
    .X(net1));
 sg13g2_nor2b_1 _27_ (.A(CLKL),
    .B_N(1'b1),
    .Y(_02_));
endmodule
