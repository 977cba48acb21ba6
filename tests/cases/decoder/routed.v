// routed.v  Decoder netlist in the form the flow writes
module lp_decode (AWAKE,
    EN,
    PD,
    SDET,
    SI1,
    SI3,
    SLEEP,
    SREP,
    TEST_EN,
    SEL);
 output AWAKE;
 output EN;
 input PD;
 output SDET;
 output SI1;
 output SI3;
 output SLEEP;
 output SREP;
 input TEST_EN;
 input [1:0] SEL;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire \sel_low[0] ;

 sky130_fd_sc_hd__inv_1 _0_ (.A(net1),
    .Y(AWAKE));
 sky130_fd_sc_hd__and2b_2 _1_ (.A_N(net1),
    .B(TEST_EN),
    .X(EN));
 sky130_fd_sc_hd__nor4b_2 _2_ (.A(net1),
    .B(SEL[0]),
    .C(SEL[1]),
    .D_N(TEST_EN),
    .Y(SDET));
 sky130_fd_sc_hd__and4b_2 _3_ (.A_N(net1),
    .B(SEL[0]),
    .C(SEL[1]),
    .D(TEST_EN),
    .X(SI3));
 sky130_fd_sc_hd__and4bb_2 _4_ (.A_N(net1),
    .B_N(SEL[0]),
    .C(SEL[1]),
    .D(TEST_EN),
    .X(SI1));
 sky130_fd_sc_hd__and4bb_2 _5_ (.A_N(net1),
    .B_N(\sel_low[0] ),
    .C(TEST_EN),
    .D(SEL[0]),
    .X(SREP));
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(PD),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output2 (.A(net1),
    .X(SLEEP));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_ef_sc_hd__fill_12 FILLER_0_2 ();
 assign \sel_low[0]  = SEL[1];
endmodule
