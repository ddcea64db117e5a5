// logic_tb: self-checking logic bench around the model at nominal values (tcl/logic_bench.tcl).
// It keeps its own register and latch codes and judges, each period, d after the fall and around
// the rise, and the outputs 25 ns after the rise (0.01 LSB: the rise must not reach them) and
// just before the next fall (0.001 LSB).
// Prints failures = N (each mismatched signal once a check), reset_unknowns = N (X or Z bits of d,
// NaN outputs) and checks = N.
`timescale 1ns/1ps
module logic_tb;
  localparam real T    = 500.0;              // ns, 2 MS/s
  localparam real IU   = 125e-9;             // A, one unit: one LSB in one output
  localparam real RL   = 12.5e3;             // Ohm, nominal load
  localparam real TOL  = 0.001;              // LSB, settled judgement
  localparam real TOLR = 0.01;               // LSB, 25 ns after the rise
  localparam int  NSHOW = 20;                // mismatches printed in full

  logic        clk, rst_n;
  logic [7:0]  code;
  real         i_outp, i_outn, v_outp, v_outn;

  cayda_dac #(.PARAMS("")) dut (
    .clk(clk), .rst_n(rst_n), .code(code),
    .i_outp(i_outp), .i_outn(i_outn), .v_outp(v_outp), .v_outn(v_outn));

  int failures = 0, unknowns = 0, checks = 0;
  int ref_reg = 128;                         // code in the decoder register
  int ref_sw  = -1;                          // code in the latch drivers; -1 before the first fall (no reset)
  int jumps[13] = '{0, 255, 0, 255, 128, 127, 128, 129, 15, 16, 240, 255, 255};

  // decode stated independently of the RTL: 2^msb - 1 thermometer lines, LSBs straight
  function automatic logic [18:0] expect_d(input int c);
    logic [15:0] t;
    logic [7:0]  k;
    k = c[7:0];
    t = (16'd1 << k[7:4]) - 16'd1;
    return {k[3:0], t[14:0]};
  endfunction

  function automatic bit is_nan(input real x);
    return x != x;
  endfunction

  task automatic miss(input string what);
    failures++;
    if (failures <= NSHOW) $display("MISMATCH t=%0.1f ns: %s", $realtime, what);
  endtask

  task automatic check_d(input string where);
    logic [18:0] want;
    want = expect_d(ref_reg);
    checks++;
    for (int i = 0; i < 19; i++) if (d_bit_unknown(i)) unknowns++;
    if (dut.u_dec.d !== want)
      miss($sformatf("%s: d = %05h, want %05h (code %0d)", where, dut.u_dec.d, want, ref_reg));
  endtask

  function automatic bit d_bit_unknown(input int i);
    return dut.u_dec.d[i] === 1'bx || dut.u_dec.d[i] === 1'bz;
  endfunction

  task automatic check_one(input string where, input string name, input real got, input real want,
                           input real lsb, input real tol);
    checks++;
    if (is_nan(got)) begin
      unknowns++;
      miss($sformatf("%s: %s is NaN, want %g", where, name, want));
    end else if ((got - want) > tol * lsb || (want - got) > tol * lsb)
      miss($sformatf("%s: %s = %.9g, want %.9g (%.4f LSB off, code %0d)", where, name, got, want,
                     (got - want) / lsb, ref_sw));
  endtask

  task automatic check_out(input string where, input real tol);
    real ip, in;
    ip = ref_sw * IU;
    in = (256 - ref_sw) * IU;
    check_one(where, "i_outp", i_outp, ip, IU, tol);
    check_one(where, "i_outn", i_outn, in, IU, tol);
    check_one(where, "v_outp", v_outp, ip * RL, IU * RL, tol);
    check_one(where, "v_outn", v_outn, in * RL, IU * RL, tol);
  endtask

  // One period from a CLK fall; async asserts RST_N 100 ns after the fall.
  task automatic period(input int c, input logic rst_level, input bit async);
    string tag;
    @(negedge clk);
    ref_sw = ref_reg;
    code = c[7:0];
    rst_n = rst_level;
    if (!rst_level) ref_reg = 128;
    tag = $sformatf("code %0d", c);
    if (!rst_level) tag = {tag, " (in reset)"};
    #1 check_d({tag, ", fall + 1 ns"});
    if (async) begin
      #99 rst_n = 0;
      ref_reg = 128;
      tag = {tag, " (reset at fall + 100 ns)"};
      #1 check_d({tag, ", asynchronous reset + 1 ns"});
      #148;
    end else #248;
    check_d({tag, ", rise - 1 ns"});
    @(posedge clk);
    if (rst_n) ref_reg = c;
    #1 check_d({tag, ", rise + 1 ns"});
    if (ref_sw >= 0) begin
      #24 check_out({tag, ", rise + 25 ns"}, TOLR);
      #(T / 2 - 26) check_out({tag, ", fall - 1 ns"}, TOL);
    end
  endtask

  always #(T / 2) clk = ~clk;                // falls at 0, 500, ... ns; rises at 250, 750, ... ns

  initial begin
    rst_n = 0;                               // from an initial block: x -> 0 is a negedge
    code  = 8'd37;
    clk   = 0;
    #5 check_d("power-on reset, no clock edge yet");
    @(posedge clk) #1 check_d("power-on reset, first rise + 1 ns");

    // Lead-in in reset, CLK running, CODE moving; released at a fall with the first code.
    period(200, 0, 0); period(5, 0, 0); period(255, 0, 0); period(64, 0, 0);
    for (int c = 0; c < 256; c++)   period(c, 1, 0);
    for (int c = 255; c >= 0; c--)  period(c, 1, 0);
    for (int j = 0; j < 256; j++)   period((j * 167 + 89) % 256, 1, 0);
    foreach (jumps[j])              period(jumps[j], 1, 0);

    // Asynchronous reset between edges (CLK low), held through a rise, released at a fall.
    period(77, 1, 1); period(99, 0, 0);
    period(3, 1, 0); period(250, 1, 0); period(128, 1, 0); period(0, 1, 0);
    period(0, 1, 0); period(0, 1, 0);        // the last codes reach the judged instants

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin                              // a bench that hangs is a failure, not a pass
    #(2000 * T);
    $fatal(1, "logic_tb: time-out at %0.1f ns", $realtime);
  end
endmodule
