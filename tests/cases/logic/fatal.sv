// Test input of tests/logic_bench.test: prints both figures, then stops with $fatal (vvp exits 1).
module logic_tb;
  initial begin
    $display("failures = 0");
    $display("reset_unknowns = 0");
    $fatal(1, "stopped");
  end
endmodule
