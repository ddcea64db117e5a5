// open_input.v: an input pin left out of the connection list (for tests/gates2spice.test)
module tiny(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .Y(y));
endmodule
