// cayda_dac: real-number model of CAYDA, with the decoder RTL and latch drivers of the IP.
// Each side is a Norton source (the cells' currents at vmid, conductance G, capacitance C) into
// its load R || cload, moving with one pole from tdel after CLK fall. The numbers come from a
// parameter file that tcl/model_bench.tcl measures on transistors; PARAMS = "" is nominal.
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
  localparam int NKEYS = 9 + 6 * NC;   // a parameter file gives every key once: 9 scalars, 6 a cell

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
  real cbus_p = 0.0, cbus_n = 0.0;// F, the output buses
  real rload_p = 12.5e3, rload_n = 12.5e3;  // Ohm, the loads at the corner
  real cload  = 1e-12;            // F, each load's capacitor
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
    // vmid ip0 in0 cbus_p cbus_n rload_p rload_n cload tdel, and dip din gon goff con coff a cell
    if (seen != NKEYS) begin
      $display("error: cayda_dac: %s holds %0d values, not %0d", path, seen, NKEYS);
      $fatal(1);
    end
    if (tdel < 0.0 || rload_p <= 0.0 || rload_n <= 0.0 || cload <= 0.0) begin
      $display("error: cayda_dac: %s: the loads must be positive and tdel not negative", path); $fatal(1);
    end
  endtask

  // ---- logic: the decoder RTL and the latch drivers ----
  logic [18:0] d;                 // the decoder's register (CLK rise)
  logic [18:0] sw;                // the latch drivers (CLK fall): what the switches see
  cayda_decoder u_dec (.clk(clk), .rst_n(rst_n), .code(code), .d(d));

  // latch drivers start at code 128, as the benches' .ic
  initial sw = 19'h000FF;
  always @(negedge clk) sw <= d;

  // ---- analog: one state of the switches ----
  // source current of one side at vmid
  function automatic real side_i(input bit p, input logic [18:0] s);
    real isrc;
    isrc = p ? ip0 : in0;
    for (int i = 0; i < 19; i++)
      if (s[i]) isrc += p ? dip[i] : -din[i];
    return isrc;
  endfunction

  // conductance of one side
  function automatic real side_g(input bit p, input logic [18:0] s);
    real g;
    g = p ? goff[19] : gon[19];
    for (int i = 0; i < 19; i++) g += (s[i] == p) ? gon[i] : goff[i];
    return g;
  endfunction

  // capacitance of one side, the bus included
  function automatic real side_c(input bit p, input logic [18:0] s);
    real c;
    c = p ? (cbus_p + coff[19]) : (cbus_n + con[19]);
    for (int i = 0; i < 19; i++) c += (s[i] == p) ? con[i] : coff[i];
    return c;
  endfunction

  function automatic real rload(input bit p);
    return p ? rload_p : rload_n;
  endfunction

  function automatic real side_vfin(input bit p, input logic [18:0] s);
    return (side_i(p, s) + side_g(p, s) * vmid) / (1.0 / rload(p) + side_g(p, s));
  endfunction

  // ns
  function automatic real side_tau(input bit p, input logic [18:0] s);
    return 1e9 * (cload + side_c(p, s)) / (1.0 / rload(p) + side_g(p, s));
  endfunction

  // |Zdiff| in MOhm at f (Hz), loads removed
  function automatic real zdiff_mohm(input real f, input logic [18:0] s);
    real w, zr, zi, g, b;
    w = 2.0 * 3.14159265358979 * f;
    zr = 0.0; zi = 0.0;
    for (int p = 0; p < 2; p++) begin
      g = side_g(p, s);
      b = w * side_c(p, s);
      zr += g / (g * g + b * b);
      zi -= b / (g * g + b * b);
    end
    return $sqrt(zr * zr + zi * zi) / 1e6;
  endfunction

  // ---- each side's pole between switch events ----
  real vp_start, vn_start, vp_fin, vn_fin, taup, taun, t_sw;
  initial begin
    #0;                           // after the parameters are read
    vp_fin = side_vfin(1, sw); vn_fin = side_vfin(0, sw);
    taup = side_tau(1, sw); taun = side_tau(0, sw);
    vp_start = vp_fin; vn_start = vn_fin; t_sw = 0.0;
  end

  always @(sw) begin
    #(tdel);
    vp_start = v_outp; vn_start = v_outn;
    vp_fin = side_vfin(1, sw); vn_fin = side_vfin(0, sw);
    taup = side_tau(1, sw); taun = side_tau(0, sw);
    t_sw = $realtime;
  end

  always begin : track
    real ep, en;
    #(TSTEP);
    ep = $exp(-($realtime - t_sw) / taup);
    en = $exp(-($realtime - t_sw) / taun);
    v_outp = vp_fin + (vp_start - vp_fin) * ep;
    v_outn = vn_fin + (vn_start - vn_fin) * en;
    // dV/dt = -(V_start - V_fin) e / tau, tau in ns
    i_outp = v_outp / rload_p - cload * (vp_start - vp_fin) * ep / (taup * 1e-9);
    i_outn = v_outn / rload_n - cload * (vn_start - vn_fin) * en / (taun * 1e-9);
  end
endmodule
