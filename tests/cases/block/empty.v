module block_case (clk);
 input clk;
endmodule
