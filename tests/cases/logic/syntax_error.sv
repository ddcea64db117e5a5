// Test input of tests/logic_bench.test: does not compile (no semicolon after the display).
module logic_tb;
  initial begin
    $display("failures = 0")
    $finish;
  end
endmodule
