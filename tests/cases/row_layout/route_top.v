// Row cell routing case

// A test case: three enbuf_x2 among kit cells, for a placement and a
// detailed route in OpenROAD that must reach every enbuf_x2 pin.

module route_top (input a, input b, output y0, output y1, output y2, output y3);
    wire e0, eb0, e1, eb1, e2, eb2, n0, n1, n2, n3;

    enbuf_x2 u0 (.A(a), .E(e0), .EB(eb0));
    sg13g2_nand2_1 g0 (.A(e0), .B(b), .Y(n0));
    enbuf_x2 u1 (.A(n0), .E(e1), .EB(eb1));
    sg13g2_nand2_1 g1 (.A(eb0), .B(e1), .Y(n1));
    enbuf_x2 u2 (.A(n1), .E(e2), .EB(eb2));
    sg13g2_nand2_1 g2 (.A(eb1), .B(e2), .Y(n2));
    sg13g2_inv_1 g3 (.A(eb2), .Y(n3));
    sg13g2_buf_2 g4 (.A(n2), .X(y0));
    sg13g2_buf_2 g5 (.A(n3), .X(y1));
    sg13g2_buf_2 g6 (.A(e2), .X(y2));
    sg13g2_buf_2 g7 (.A(eb2), .X(y3));
endmodule
