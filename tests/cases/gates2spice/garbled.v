// garbled.v: a gate netlist cut off inside an instance (for tests/gates2spice.test)
module tiny(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(
