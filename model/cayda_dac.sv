// cayda_dac: real-number model of CAYDA, with the decoder RTL, the clock gate and the latch drivers.
// Each side is a Norton source (the cells' currents at vmid, conductance G, capacitance C) into
// its load R || cload, moving with one pole from tdel after CLK fall; PD turns the sources off and
// the wake brings them back as one exponential. The numbers come from a parameter file that
// tcl/model_bench.tcl measures on transistors; PARAMS = "" is nominal.
`timescale 1ns / 1ps

module cayda_dac #(
  parameter        PARAMS = "",   // parameter file from the model bench (a string); "" = nominal
  parameter real   TSTEP  = 1.0,  // ns between output updates (the waveform's resolution only)
  parameter real   T_WAKE = 12849.0  // ns, PD fall to 0.5 LSB at code 255: the pd bench's wake_us at tt (extracted)
) (
  input  logic       clk,         // CLK: register at rise, latch drivers at fall
  input  logic       rst_n,       // asynchronous reset of the register to code 128
  input  logic       pd,          // PD: high = powered down, asynchronous
  input  logic       twos,        // TWOS: CODE is two's complement
  input  logic [7:0] code,        // CODE, offset binary (two's complement with twos)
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

  // ---- logic: the clock gate, the decoder RTL and the latch drivers ----
  // the kit clock gate (dlclkp, GATE = not pd): its latch takes not pd while CLK is low and holds
  // it while CLK is high, so a CLK pulse reaches the register and latch drivers whole or not at all
  logic gate_en, gclk;            // the gate's latch, the gated clock
  always_latch if (!clk) gate_en = !pd;
  assign gclk = clk & gate_en;

  logic [18:0] d;                 // the decoder's register (gated CLK rise)
  logic [18:0] sw;                // the latch drivers (gated CLK fall): what the switches see
  cayda_decoder u_dec (.clk(gclk), .rst_n(rst_n), .twos(twos), .code(code), .d(d));

  // latch drivers start at code 128, as the benches' .ic, and take d when the gated clock falls
  // from high (its first value at time 0 is no fall); a fall to unknown leaves them unknown
  logic gclk_was;
  initial sw = 19'h000FF;
  always @(gclk) begin
    if (gclk_was === 1'b1 && gclk !== 1'b1) sw <= (gclk === 1'b0) ? d : 'x;
    gclk_was = gclk;
  end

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

  // ---- each side's pole and the wake, between events ----
  // From an event at t_ev (the switches move, PD rises or falls), side p is
  //   V(t) = vf + a exp(-(t - t_ev) / TAU_WAKE) + b exp(-(t - t_ev) / tau),
  // vf its end value, a what is still to wake, b the pole's own part. In power-down the sources
  // are off (vf = 0): the load voltages fall through each side's pole. From PD's fall the sources'
  // currents come back as 1 - exp(-t / TAU_WAKE), one exponential for the bias' recovery;
  // TAU_WAKE = T_WAKE / ln(254) puts code 255's differential level, 127 LSB, within 0.5 LSB at T_WAKE.
  localparam real TAU_WAKE = T_WAKE / $ln(254.0);   // ns

  real vf [2], a [2], b [2], tau [2];   // [1] OUTP, [0] OUTN
  real t_ev;                      // ns, the last event
  real t_wake = -1e300;           // ns, the last PD fall: none, awake from the start
  bit  ready = 0;
  logic pd_was;

  function automatic real nan();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  function automatic real v_at(input int p, input real t);
    return vf[p] + a[p] * $exp(-(t - t_ev) / TAU_WAKE) + b[p] * $exp(-(t - t_ev) / tau[p]);
  endfunction

  task automatic update();
    real t, ew, ep, en;
    t  = $realtime - t_ev;
    ew = $exp(-t / TAU_WAKE);
    ep = $exp(-t / tau[1]);
    en = $exp(-t / tau[0]);
    v_outp = vf[1] + a[1] * ew + b[1] * ep;
    v_outn = vf[0] + a[0] * ew + b[0] * en;
    // dV/dt in V/ns: -a e / TAU_WAKE - b e / tau
    i_outp = v_outp / rload_p - cload * 1e9 * (a[1] * ew / TAU_WAKE + b[1] * ep / tau[1]);
    i_outn = v_outn / rload_n - cload * 1e9 * (a[0] * ew / TAU_WAKE + b[0] * en / tau[0]);
  endtask

  // a new segment from now; an unknown switch state or PD gives NaN outputs
  task automatic restart();
    real t, v0, k;
    if (!ready) return;
    t = $realtime;
    for (int p = 1; p >= 0; p--) begin
      v0 = v_at(p, t);
      tau[p] = side_tau(p, sw);
      if (!(TAU_WAKE > 2.0 * tau[p])) begin
        $display("error: cayda_dac: the wake's time constant %g ns is not above twice the pole, %g ns",
                 TAU_WAKE, tau[p]);
        $fatal(1);
      end
      if ($isunknown(sw) || $isunknown(pd)) begin
        vf[p] = nan(); k = 0.0;
      end else if (pd) begin
        vf[p] = 0.0; k = 0.0;
      end else begin
        vf[p] = side_vfin(p, sw);
        k = vf[p] * $exp(-(t - t_wake) / TAU_WAKE);   // the part not yet back
      end
      a[p] = -k * TAU_WAKE / (TAU_WAKE - tau[p]);
      b[p] = (v0 == v0) ? v0 - vf[p] - a[p] : 0.0;    // an unknown past: no pole's part
    end
    t_ev = t;
    update();
  endtask

  initial begin
    #0;                           // after the parameters are read
    for (int s = 0; s < 2; s++) begin vf[s] = nan(); a[s] = 0.0; b[s] = 0.0; tau[s] = 1.0; end
    t_ev = 0.0;
    ready = 1;
    restart();
  end

  always @(sw) begin
    #(tdel);
    restart();
  end

  always @(pd) begin
    if (pd === 1'b0 && pd_was === 1'b1) t_wake = $realtime;
    pd_was = pd;
    restart();
  end

  always begin : track
    #(TSTEP);
    update();
  end
endmodule
