// unknown_cell.v: a cell that the library does not hold (for tests/gates2spice.test)
module tiny(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__xor2_1 _1_ (.A(a), .B(b), .X(y));
endmodule
