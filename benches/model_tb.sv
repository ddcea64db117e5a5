// model_tb: the model through the transistor benches' frame, one line a judged code.
//   PARAMS  parameter file ("" = nominal)
//   CODES   codes, one a line, presented in order
//   OUT     "j code i_outp i_outn v_outp v_outn" (A, V) a code
//   GUARD   judged this long before the CLK fall (ns)
// Prints "zout_mohm = X", the model's |Zdiff| at 500 kHz and code 128.
// CLK falls at lead + n * period; code j goes on CODE a bench delay after the fall at
// lead + j * period, and is judged GUARD before the fall at lead + (j + 2) * period.
`timescale 1ns / 1ps

module model_tb #(
  parameter PARAMS = "",          // strings (Icarus passes only untyped string parameters on)
  parameter CODES  = "codes.txt",
  parameter OUT    = "model_out.txt",
  parameter real GUARD = 5.0      // ns, judged this long before the CLK fall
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

  // the model's own impedance at code 128 (none when nominal: no admittance)
  initial if (PARAMS != "") #1 $display("zout_mohm = %.9e", dut.zdiff_mohm(500e3, 19'h000FF));

  // CLK high until its first fall at one period, then falls at every multiple of the period
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b0;
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2);
    end
  end
  initial begin
    #(LEAD - 0.75 * PERIOD) rst_n = 1'b1;
  end

  int codes [$];
  initial begin : run
    integer fd, fo, c, n;
    fd = $fopen(CODES, "r");
    if (fd == 0) begin $display("error: model_tb: cannot open %s", CODES); $fatal(1); end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d\n", c);
      if (n != 1) begin $display("error: model_tb: %s: not a code list", CODES); $fatal(1); end
      if (c < 0 || c > 255) begin $display("error: model_tb: code %0d", c); $fatal(1); end
      codes.push_back(c);
    end
    $fclose(fd);
    if (codes.size() == 0) begin $display("error: model_tb: %s is empty", CODES); $fatal(1); end
    fo = $fopen(OUT, "w");
    if (fo == 0) begin $display("error: model_tb: cannot write %s", OUT); $fatal(1); end
    // present code j at lead + j * period + delay
    fork
      begin
        #(LEAD + DELAY);
        foreach (codes[j]) begin
          code = 8'(codes[j]);
          #(PERIOD);
        end
      end
      begin
        #(LEAD + 2 * PERIOD - GUARD);
        foreach (codes[j]) begin
          $fdisplay(fo, "%0d %0d %.9e %.9e %.9e %.9e", j, codes[j], i_outp, i_outn, v_outp, v_outn);
          #(PERIOD);
        end
      end
    join
    $fclose(fo);
    $display("model_tb: %0d codes judged", codes.size());
    $finish;
  end
endmodule
