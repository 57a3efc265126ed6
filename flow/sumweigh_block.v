// sumweigh routed block

module sumweigh_block (
    input  wire       clk,
    input  wire       enable,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output reg  [3:0] product,
    output reg        enable_complement
);
    reg  [3:0] a_q;
    reg  [3:0] b_q;
    reg        enable_q;
    wire       e;
    wire       eb;

    // Registered operands and enable
    always @(posedge clk) begin
        a_q      <= a;
        b_q      <= b;
        enable_q <= enable;
    end

    // Enable driver
    enbuf_x2 enable_driver (
        .A  (enable_q),
        .E  (e),
        .EB (eb)
    );

    // Partial products gated by E, registered with EB
    always @(posedge clk) begin
        product           <= a_q & b_q & {4{e}};
        enable_complement <= eb;
    end
endmodule
