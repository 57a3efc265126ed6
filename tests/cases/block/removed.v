module block_case (clk,
    enable,
    a,
    y);
 input clk;
 input enable;
 input a;
 output y;

 wire e;
 wire eb;
 wire net1;
 wire net2;

 sg13g2_dfrbpq_1 \enable_q$_DFF_P_  (.RESET_B(net1),
    .D(enable),
    .Q(enable_q),
    .CLK(clk));
 sg13g2_dfrbpq_1 \a_q$_DFF_P_  (.RESET_B(net2),
    .D(a),
    .Q(a_q),
    .CLK(clk));
 sg13g2_buf_4 enable_driver (.A(enable_q),
    .E(e),
    );
 sg13g2_and2_1 _1_ (.A(a_q),
    .B(e),
    .X(y));
 sg13g2_tiehi \enable_q$_DFF_P__1  (.L_HI(net1));
 sg13g2_tiehi \a_q$_DFF_P__2  (.L_HI(net2));
endmodule
