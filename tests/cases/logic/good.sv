// Test input of tests/logic_bench.test: prints both figures once and finishes.
module logic_tb;
  initial begin
    $display("failures = 3");
    $display("reset_unknowns = 0");
    $finish;
  end
endmodule
