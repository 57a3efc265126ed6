// Block source of the cell count test: one enbuf_x2, registers and a gate

module block_case (
    input  wire clk,
    input  wire enable,
    input  wire a,
    output reg  y
);
    reg  enable_q;
    reg  a_q;
    wire e;
    wire eb;

    always @(posedge clk) begin
        enable_q <= enable;
        a_q      <= a;
    end

    // enbuf_x2 spare (.A (a_q), .E (), .EB ()); stays a comment
    /* enbuf_x2 other (.A (a_q),
       .E (), .EB ()); */
    enbuf_x2 enable_driver (
        .A  (enable_q),
        .E  (e),
        .EB (eb)
    );

    always @(posedge clk) begin
        y <= a_q & e;
    end
endmodule
