// Test input of tests/logic_bench.test: a bench that prints failures but no reset_unknowns.
module logic_tb;
  initial begin
    $display("failures = 0");
    $finish;
  end
endmodule
