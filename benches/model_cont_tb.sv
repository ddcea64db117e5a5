// model_cont_tb: the model through the transistor benches' frame, its load voltage written as a wave.
//   PARAMS  parameter file ("" = nominal)
//   CODES   codes, one a line, presented in order
//   OUT     "time vd" (s, V), vd = v_outp - v_outn, every STEP from T_FROM to two periods past the
//           last code; read by tcl/spectrum.tcl as the transistor deck's wave
// CLK falls at lead + n * period and rises half a period later, as in the transistor benches'
// stimulus; code j goes on CODE a bench delay after the fall at lead + j * period, the register
// takes it at the next rise and the latch drivers at the fall at lead + (j + 1) * period.
`timescale 1ns / 1ps

module model_cont_tb #(
  parameter PARAMS = "",          // strings (Icarus passes only untyped string parameters on)
  parameter CODES  = "codes.txt",
  parameter OUT    = "wave.dat",
  parameter real T_FROM = 2000.0, // ns, first instant written
  parameter real STEP   = 1.0     // ns between instants written, a whole number
);
  localparam real PERIOD = 500.0;  // ns, 2 MS/s
  localparam real LEAD   = 2000.0; // ns, lead-in with RST_N low
  localparam real DELAY  = 5.0;    // ns, CODE moves this long after the CLK fall

  logic       clk = 1'b1, rst_n = 1'b0;
  logic [7:0] code = 8'd128;
  real        i_outp, i_outn, v_outp, v_outn;

  // active, offset binary
  cayda_dac #(.PARAMS(PARAMS)) dut (
    .clk(clk), .rst_n(rst_n), .pd(1'b0), .twos(1'b0), .code(code),
    .i_outp(i_outp), .i_outn(i_outn), .v_outp(v_outp), .v_outn(v_outn));

  // CLK high at t = 0, falls at every multiple of the period from the first
  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end
  initial begin
    #(LEAD - 0.75 * PERIOD) rst_n = 1'b1;
  end

  int codes [$];
  initial begin : run
    integer fd, fo, c, n;
    real    tend;
    fd = $fopen(CODES, "r");
    if (fd == 0) begin $display("error: model_cont_tb: cannot open %s", CODES); $fatal(1); end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d\n", c);
      if (n != 1) begin $display("error: model_cont_tb: %s: not a code list", CODES); $fatal(1); end
      if (c < 0 || c > 255) begin $display("error: model_cont_tb: code %0d", c); $fatal(1); end
      codes.push_back(c);
    end
    $fclose(fd);
    if (codes.size() == 0) begin $display("error: model_cont_tb: %s is empty", CODES); $fatal(1); end
    if (STEP <= 0.0 || T_FROM < 0.0) begin $display("error: model_cont_tb: STEP or T_FROM"); $fatal(1); end
    fo = $fopen(OUT, "w");
    if (fo == 0) begin $display("error: model_cont_tb: cannot write %s", OUT); $fatal(1); end
    tend = LEAD + (codes.size() + 2) * PERIOD;
    fork
      begin
        #(LEAD + DELAY);
        foreach (codes[j]) begin
          code = 8'(codes[j]);
          #(PERIOD);
        end
      end
      begin
        // half a nanosecond off the model's own updates (every 1 ns from 0): no race with them
        #(T_FROM + 0.5);
        $fdisplay(fo, "time vd");
        while ($realtime < tend) begin
          $fdisplay(fo, "%.12e %.12e", $realtime * 1e-9, v_outp - v_outn);
          #(STEP);
        end
      end
    join
    $fclose(fo);
    $display("model_cont_tb: %0d codes, wave to %.1f ns", codes.size(), tend);
    $finish;
  end
endmodule
