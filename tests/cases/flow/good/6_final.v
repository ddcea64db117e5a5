// Test case of tests/flow.test (written by hand, cut from the flow's 6_final.v of 2026-12-26).
module cayda_decoder (clk,
    rst_n,
    twos,
    code,
    d);
 input clk;
 input rst_n;
 input twos;
 input [7:0] code;
 output [18:0] d;

 wire _00_;
 wire _02_;
 wire _03_;
 wire net10;
 sky130_fd_sc_hd__buf_1 input10 (.A(twos),
    .X(net10));
endmodule
