// cayda_dac: CAYDA's real-number model (the CAYDA architecture, section Fitter and model).
//
// The logic is the product's own: the decoder RTL (rtl/cayda_decoder.sv) with its output register
// taken at CLK rise, and the 19 latch drivers, which pass the register on at CLK fall. The analog
// part is the array and the loads, written as their equations, with numbers that the model bench
// (tcl/model_bench.tcl) measures on transistors at one corner and mismatch sample:
//
//   cell states     sw[i] = 1: cell i steers to OUTP (i = 0..18); cell 19 always to OUTN
//   source currents I_P,src = ip0 + sum_i sw[i] dip[i]          (all cells to OUTN, then each alone
//                   I_N,src = in0 - sum_i sw[i] din[i]           to OUTP, outputs held at vmid)
//   conductance     G_P = sum_i (sw[i] ? gon[i] : goff[i]) + goff[19]
//                   G_N = sum_i (sw[i] ? goff[i] : gon[i]) + gon[19]
//   capacitance     C_P, C_N alike from con, coff, plus the extracted bus cbus_p, cbus_n
//   settled load    a cell's current at the load voltage V is its current at vmid less G (V - vmid),
//                   so with the load R:  V_x = R_x (I_x,src + G_x vmid) / (1 + G_x R_x)
//   settling        after the switches move (CLK fall + tdel), each load voltage approaches its
//                   settled value with the one time constant tau of the array's step:
//                   V_x(t) = V_x,fin + (V_x,start - V_x,fin) exp(-(t - t_sw) / tau)
//   load current    what the bench's ammeter reads, into R || C:  I_x = V_x / R_x + cload dV_x/dt
//
// With PARAMS = "" every number is nominal (125 nA units, no output conductance, 12.5 kOhm || 1 pF,
// tau = 12.5 ns): the logic bench's reference. Otherwise PARAMS names a file of "key value" lines
// written by the model bench; a missing file, an unknown key, a key left out or a value that is not
// a finite number stops the simulation with an error.
//
// Frame and latency (the design review, R3): CODE changes at CLK fall n-1, the register takes it at
// CLK rise, the latches switch at CLK fall n, and it is judged just before CLK fall n + 1.
`timescale 1ns / 1ps

module cayda_dac #(
  parameter        PARAMS = "",   // parameter file from the model bench (a string); "" = nominal
  parameter real   TSTEP  = 1.0   // ns between output updates (the waveform's resolution only)
) (
  input  logic       clk,         // CLK: register at rise, latch drivers at fall
  input  logic       rst_n,       // asynchronous reset of the register to code 128
  input  logic [7:0] code,        // CODE, offset binary
  output real        i_outp,      // A, the current into the OUTP load
  output real        i_outn,      // A, the current into the OUTN load
  output real        v_outp,      // V, on the OUTP load
  output real        v_outn       // V, on the OUTN load
);
  localparam int NC = 20;         // steering cells: 0..14 unary, 15..18 binary, 19 always to OUTN
  localparam int NKEYS = 10 + 6 * NC;  // a parameter file gives every key once: 10 scalars, 6 a cell

  // ---- parameters (SI units), nominal values first ----
  real vmid   = 0.2;              // V, the held output voltage of the current measurement
  real ip0    = 0.0;              // A, I(OUTP) with every switchable cell to OUTN
  real in0    = 256 * 125e-9;     // A, I(OUTN) then
  real dip    [NC];               // A, rise of I(OUTP) with cell i alone to OUTP
  real din    [NC];               // A, fall of I(OUTN) then
  real gon    [NC];               // S, cell i's output conductance on the side it steers to
  real goff   [NC];               // S, and on the other side
  real con    [NC];               // F, its output capacitance on the side it steers to
  real coff   [NC];               // F, and on the other side
  real cbus_p = 0.0, cbus_n = 0.0;// F, the drawn output buses (extracted)
  real rload_p = 12.5e3, rload_n = 12.5e3;  // Ohm, the loads at the corner
  real cload  = 1e-12;            // F, each load's capacitor
  real tau    = 12.5;             // ns, settling constant of the load voltage
  real tdel   = 0.0;              // ns, from CLK fall to the switches' move

  // the units of each cell: 15 x 16, then 1, 2, 4, 8 (binary), 1 (always on)
  function automatic int units(input int i);
    return (i < 15) ? 16 : (i == 15) ? 1 : (i == 16) ? 2 : (i == 17) ? 4 : (i == 18) ? 8 : 1;
  endfunction

  initial begin : nominal
    for (int i = 0; i < NC; i++) begin
      dip[i] = (i == 19) ? 0.0 : units(i) * 125e-9;
      din[i] = dip[i];
      gon[i] = 0.0; goff[i] = 0.0; con[i] = 0.0; coff[i] = 0.0;
    end
    in0 = 0.0;
    for (int i = 0; i < NC; i++) in0 += units(i) * 125e-9;
    if (PARAMS != "") load_params(PARAMS);
  end

  function automatic bit finite(input real x);
    return (x == x) && (x < 1e300) && (x > -1e300);
  endfunction

  task automatic load_params(input string path);
    integer fd, n, idx, seen;
    string  key, line;
    real    v;
    fd = $fopen(path, "r");
    if (fd == 0) begin $display("error: cayda_dac: cannot open %s", path); $fatal(1); end
    seen = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %g", key, v);
      if (n != 2 || !finite(v)) begin
        $display("error: cayda_dac: %s: unreadable line: %s", path, line); $fatal(1);
      end
      seen++;
      if      (key == "vmid")    vmid    = v;
      else if (key == "ip0")     ip0     = v;
      else if (key == "in0")     in0     = v;
      else if (key == "cbus_p")  cbus_p  = v;
      else if (key == "cbus_n")  cbus_n  = v;
      else if (key == "rload_p") rload_p = v;
      else if (key == "rload_n") rload_n = v;
      else if (key == "cload")   cload   = v;
      else if (key == "tau")     tau     = v * 1e9;
      else if (key == "tdel")    tdel    = v * 1e9;
      else if ($sscanf(key, "dip_%d", idx) == 1 && idx >= 0 && idx < NC)  dip[idx]  = v;
      else if ($sscanf(key, "din_%d", idx) == 1 && idx >= 0 && idx < NC)  din[idx]  = v;
      else if ($sscanf(key, "gon_%d", idx) == 1 && idx >= 0 && idx < NC)  gon[idx]  = v;
      else if ($sscanf(key, "goff_%d", idx) == 1 && idx >= 0 && idx < NC) goff[idx] = v;
      else if ($sscanf(key, "con_%d", idx) == 1 && idx >= 0 && idx < NC)  con[idx]  = v;
      else if ($sscanf(key, "coff_%d", idx) == 1 && idx >= 0 && idx < NC) coff[idx] = v;
      else begin $display("error: cayda_dac: %s: unknown key %s", path, key); $fatal(1); end
    end
    $fclose(fd);
    // vmid ip0 in0 cbus_p cbus_n rload_p rload_n cload tau tdel, and dip din gon goff con coff a cell
    if (seen != NKEYS) begin
      $display("error: cayda_dac: %s holds %0d values, not %0d", path, seen, NKEYS);
      $fatal(1);
    end
    if (tau <= 0.0 || rload_p <= 0.0 || rload_n <= 0.0) begin
      $display("error: cayda_dac: %s: tau and the loads must be positive", path); $fatal(1);
    end
  endtask

  // ---- logic: the decoder RTL and the latch drivers ----
  logic [18:0] d;                 // the decoder's register (CLK rise)
  logic [18:0] sw;                // the latch drivers (CLK fall): what the switches see
  cayda_decoder u_dec (.clk(clk), .rst_n(rst_n), .code(code), .d(d));

  // The latch drivers start in the reset state (the benches' .ic at code 128) and follow d at CLK fall.
  initial sw = 19'h000FF;
  always @(negedge clk) sw <= d;

  // ---- analog: settled values of one state of the switches ----
  function automatic real side_v(input bit p, input logic [18:0] s);
    real isrc, g;
    isrc = p ? ip0 : in0;
    g    = p ? goff[19] : gon[19];
    for (int i = 0; i < 19; i++) begin
      if (p) begin isrc += s[i] ? dip[i] : 0.0;  g += s[i] ? gon[i] : goff[i]; end
      else   begin isrc -= s[i] ? din[i] : 0.0;  g += s[i] ? goff[i] : gon[i]; end
    end
    return (p ? rload_p : rload_n) * (isrc + g * vmid) / (1.0 + g * (p ? rload_p : rload_n));
  endfunction

  // output capacitance of one side in a state of the switches (for the admittance check)
  function automatic real side_c(input bit p, input logic [18:0] s);
    real c;
    c = p ? (cbus_p + coff[19]) : (cbus_n + con[19]);
    for (int i = 0; i < 19; i++) c += (s[i] == p) ? con[i] : coff[i];
    return c;
  endfunction

  // conductance of one side in a state of the switches
  function automatic real side_g(input bit p, input logic [18:0] s);
    real g;
    g = p ? goff[19] : gon[19];
    for (int i = 0; i < 19; i++) g += (s[i] == p) ? gon[i] : goff[i];
    return g;
  endfunction

  // ---- the exponential between switch events ----
  real vp_start, vn_start, vp_fin, vn_fin, t_sw;
  initial begin
    #0;                           // after the parameters are read
    vp_fin = side_v(1, sw); vn_fin = side_v(0, sw);
    vp_start = vp_fin; vn_start = vn_fin; t_sw = 0.0;
  end

  always @(sw) begin
    // the switches move tdel after the latch drivers; the voltage reached so far is the new start
    #(tdel);
    vp_start = v_outp; vn_start = v_outn;
    vp_fin = side_v(1, sw); vn_fin = side_v(0, sw);
    t_sw = $realtime;
  end

  always begin : track
    real e;
    #(TSTEP);
    e = $exp(-($realtime - t_sw) / tau);
    v_outp = vp_fin + (vp_start - vp_fin) * e;
    v_outn = vn_fin + (vn_start - vn_fin) * e;
    // I = V / R + C dV/dt, with dV/dt = -(V_start - V_fin) e / tau (tau in ns)
    i_outp = v_outp / rload_p - cload * (vp_start - vp_fin) * e / (tau * 1e-9);
    i_outn = v_outn / rload_n - cload * (vn_start - vn_fin) * e / (tau * 1e-9);
  end
endmodule
