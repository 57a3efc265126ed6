// crtl_tg_maj3 case model, sampled 0.16 ns after the rise of E

`timescale 1ns/1ps

module crtl_tg_maj3 (A0, A1, A2, E, Y, YB);
    input A0, A1, A2, E;
    output Y, YB;
    reg state;

    always @(posedge E) begin
        #0.16;
        state <= A0 + A1 + A2 >= 2;
    end

    assign Y = state;
    assign YB = ~state;
endmodule
