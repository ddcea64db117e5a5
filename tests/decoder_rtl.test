# decoder_rtl.test -- rtl/cayda_decoder.sv alone in Icarus: every code decodes in both formats,
# and the register resets asynchronously, with no unknown bit, to code 128.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The bench: an independent statement of the decode (shift and compare, not the RTL's form).
set tb {
module tb_decoder;
  logic clk, rst_n, twos;
  logic [7:0] code;
  logic [18:0] d, want;
  int failures = 0, unknowns = 0;
  cayda_decoder dut (.clk(clk), .rst_n(rst_n), .twos(twos), .code(code), .d(d));

  function automatic logic [18:0] expect_of(input logic [7:0] c);
    logic [18:0] e = '0;
    for (int i = 0; i < 15; i++) e[i] = (int'(c >> 4) > i);
    e[18:15] = c[3:0];
    return e;
  endfunction

  initial begin
    clk = 0; code = 8'd37; twos = 0;
    rst_n = 0;                                   // reset from time zero, no clock yet
    #5;
    if ($isunknown(d)) unknowns++;
    if (d !== 19'h000FF) begin failures++; $display("reset: d = %b", d); end
    rst_n = 1;
    for (int c = 0; c < 256; c++) begin
      code = c[7:0];                             // CODE changes while CLK is low
      #5 clk = 1; #5 clk = 0;
      want = expect_of(c[7:0]);
      if (d !== want) begin failures++; $display("code %0d: d = %b, want %b", c, d, want); end
    end
    twos = 1;                                    // two's complement: value v in -128..127 is offset code v + 128
    for (int v = -128; v < 128; v++) begin
      code = 8'(v);
      #5 clk = 1; #5 clk = 0;
      want = expect_of(8'(v + 128));
      if (d !== want) begin failures++; $display("twos %0d: d = %b, want %b", v, d, want); end
    end
    twos = 0;
    #2 rst_n = 0;                                // asynchronous: no clock edge
    #1;
    if ($isunknown(d)) unknowns++;
    if (d !== 19'h000FF) begin failures++; $display("async reset: d = %b", d); end
    #5 clk = 1; #5 clk = 0;                      // held in reset through a clock edge
    if (d !== 19'h000FF) begin failures++; $display("reset held: d = %b", d); end
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
}

proc run_iverilog {root tb} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cayda_decoder_rtl_[pid]]
    file mkdir $dir
    set f [open [file join $dir tb_decoder.sv] w]; puts $f $tb; close $f
    try {
        exec iverilog -g2012 -o [file join $dir sim] [file join $root rtl cayda_decoder.sv] \
            [file join $dir tb_decoder.sv] 2>@1
        return [exec vvp -n [file join $dir sim]]
    } finally {
        file delete -force $dir
    }
}

test decoder_rtl-1.1 {every code decodes in both formats and the register resets to code 128} -body {
    set out [run_iverilog $root $tb]
    list [regexp -line {^failures = 0$} $out] [regexp -line {^reset_unknowns = 0$} $out]
} -result {1 1}

cleanupTests
