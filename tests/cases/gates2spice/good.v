/* good.v: a small gate netlist as Yosys writes it (write_verilog -noattr -noexpr), for
   tests/gates2spice.test: a bus port, escaped names, an unconnected output pin, an assign. */
module tiny(clk, rst_n, \a[0] , \a[1] , y, q);
  input clk;
  wire clk;
  input rst_n;
  input \a[0] ;
  input \a[1] ;
  output y;
  output [1:0] q;
  wire _0_;
  wire \n[3] ;
  // a comment
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(\a[0] ),
    .B(\a[1] ),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(\n[3] )
  );
  sky130_fd_sc_hd__dfrbp_1 _3_ (
    .CLK(clk),
    .D(\n[3] ),
    .Q(q[1]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _4_ (.A(q[1]), .Y(q[0]));
  assign y = \n[3] ;
endmodule
