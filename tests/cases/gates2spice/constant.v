// constant.v: a constant on a cell pin, with no tie cell (for tests/gates2spice.test)
module tiny(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(1'b1), .Y(y));
endmodule
