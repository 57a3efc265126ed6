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
