// logic_tb: self-checking logic bench around the model at nominal values (tcl/logic_bench.tcl).
// A reference of its own (a CLK pulse reaches the register and latch drivers whole when PD was
// low just before its rise, none otherwise; the decode in both formats; the wake) judges, from
// each CLK fall: d and the latch drivers 1 ns after, d 1 ns either side of the rise, and the
// outputs 25.5 ns after the rise and 0.5 ns before the next fall. A monitor looks for unknowns in
// the logic and the outputs at each change.
// Prints failures = N (each mismatched signal once a check), reset_unknowns = N (changes that leave
// an X or Z in d, the latch drivers or the gated clock, or a NaN in an output) and checks = N.
`timescale 1ns/1ps
module logic_tb;
  localparam real T    = 500.0;              // ns, 2 MS/s
  localparam real IU   = 125e-9;             // A, one unit: one LSB in one output
  localparam real RL   = 12.5e3;             // Ohm, nominal load
  localparam real CL   = 1e-12;              // F, nominal load
  localparam real TP   = RL * CL * 1e9;      // ns, the load's pole
  localparam real TOL  = 0.001;              // LSB, settled judgement
  localparam real TOLR = 0.01;               // LSB, voltages 25.5 ns after the rise
  localparam real VSET = 200.0;              // ns after a PD edge before voltages are judged
  localparam int  NSHOW = 20;                // mismatches printed in full
  localparam real TS   = 5.0;                // ns between the model's output updates: its resolution

  // no event at time 0 but rst_n's
  logic        clk = 1'b0, rst_n, pd = 1'b0, twos = 1'b0;
  logic [7:0]  code = 8'd37;
  bit          clk_hold = 0;                 // CLK stopped where it stands
  real         i_outp, i_outn, v_outp, v_outn;

  cayda_dac #(.PARAMS(""), .TSTEP(TS)) dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .twos(twos), .code(code),
    .i_outp(i_outp), .i_outn(i_outn), .v_outp(v_outp), .v_outn(v_outn));

  int failures = 0, unknowns = 0, checks = 0;
  int n_d = 0, n_sw = 0, n_out = 0, n_pd = 0;  // checks of d, the latch drivers, the outputs, PD's falls
  string tag = "power-on";                   // what the stimulus is doing, for messages
  int jumps[13] = '{0, 255, 0, 255, 128, 127, 128, 129, 15, 16, 240, 255, 255};

  // RST_N in power-down: PD's rise after the fall, RST_N's fall after PD's, PD's fall after the
  // fall three periods on (ns); none on a judged instant
  real rst_enter[12] = '{100.0, 300.0, 300.0, 20.0, 410.0, 260.0, 130.0, 480.0, 5.0, 333.0, 251.0, 470.0};
  real rst_after[12] = '{60.0, 50.0, 120.0, 700.0, 40.0, 1200.0, 10.0, 5.0, 900.0, 600.0, 2.0, 1010.0};
  real rst_leave[12] = '{100.0, 300.0, 20.0, 260.0, 470.0, 5.0, 333.0, 130.0, 410.0, 252.0, 480.0, 60.0};

  // ---- reference ----
  int  ref_reg = 128;                        // level in the register
  int  ref_sw  = -1;                         // level in the latch drivers; -1 before the first fall
  bit  pass = 0;                             // the last CLK pulse reaches register and latches
  real t_wake = -1e300;                      // ns, the last PD fall
  real t_pd = -1e300;                        // ns, the last PD edge
  real t_fall = 0.0;                         // ns, the last CLK fall
  real tw;                                   // ns, the wake's time constant
  initial tw = dut.T_WAKE / $ln(254.0);      // code 255's 127 LSB within 0.5 LSB at T_WAKE

  // the level a code stands for, k x 125 nA into OUTP: offset binary, or with twos the signed
  // value -128 .. 127 plus 128
  function automatic int level(input int c, input logic tc);
    int s;
    if (!tc) return c;
    s = (c < 128) ? c : c - 256;
    return s + 128;
  endfunction

  // decode stated independently of the RTL: 2^msb - 1 thermometer lines, LSBs straight
  function automatic logic [18:0] expect_d(input int k);
    logic [15:0] t;
    logic [7:0]  b;
    b = k[7:0];
    t = (16'd1 << b[7:4]) - 16'd1;
    return {b[3:0], t[14:0]};
  endfunction

  always @(posedge clk) begin
    pass = !pd;
    if (pass && rst_n) ref_reg = level(code, twos);
  end
  always @(negedge clk) begin
    t_fall = $realtime;
    if (pass) ref_sw = ref_reg;
  end
  always @(negedge rst_n) ref_reg = 128;
  always @(pd) begin
    t_pd = $realtime;
    if (!pd) t_wake = $realtime;
  end

  // the sources' share at tg: 0 in power-down, 1 - exp(-t / tw) from PD's fall
  function automatic real share(input real tg);
    return pd ? 0.0 : 1.0 - $exp(-(tg - t_wake) / tw);
  endfunction

  // each side's voltage once the load's pole has settled: R I (1 - c exp(-t / tw)) in the wake
  function automatic real vshare(input real tg);
    return pd ? 0.0 : 1.0 - tw / (tw - TP) * $exp(-(tg - t_wake) / tw);
  endfunction

  // ---- checks ----
  function automatic bit is_nan(input real x);
    return x != x;
  endfunction

  task automatic miss(input string what);
    failures++;
    if (failures <= NSHOW) $display("MISMATCH t=%0.1f ns: %s: %s", $realtime, tag, what);
  endtask

  task automatic check_d(input string where);
    logic [18:0] want;
    want = expect_d(ref_reg);
    checks++; n_d++;
    if (dut.u_dec.d !== want)
      miss($sformatf("%s: d = %05h, want %05h (level %0d)", where, dut.u_dec.d, want, ref_reg));
  endtask

  task automatic check_sw(input string where);
    logic [18:0] want;
    if (ref_sw < 0) return;
    want = expect_d(ref_sw);
    checks++; n_sw++;
    if (dut.sw !== want)
      miss($sformatf("%s: latch drivers = %05h, want %05h (level %0d)", where, dut.sw, want, ref_sw));
  endtask

  task automatic check_one(input string where, input string name, input real got, input real want,
                           input real lsb, input real tol);
    checks++;
    if (is_nan(got))
      miss($sformatf("%s: %s is NaN, want %g", where, name, want));
    else if ((got - want) > tol * lsb || (want - got) > tol * lsb)
      miss($sformatf("%s: %s = %.9g, want %.9g (%.4f LSB off, level %0d)", where, name, got, want,
                     (got - want) / lsb, ref_sw));
  endtask

  // the instant of the model's last update: its grid, or a PD edge since
  function automatic real t_model();
    real tg;
    tg = TS * $floor($realtime / TS);
    return (t_pd > tg && t_pd <= $realtime) ? t_pd : tg;
  endfunction

  // Outputs at the model's last update, off its grid and the stimulus's nanoseconds; currents at any
  // time, voltages VSET after a PD edge.
  task automatic check_out(input string where, input real tolv);
    real tg, ip, in, s, vs;
    if (ref_sw < 0) return;
    tg = t_model();
    n_out++;
    s  = share(tg);
    vs = vshare(tg);
    ip = ref_sw * IU;
    in = (256 - ref_sw) * IU;
    check_one(where, "i_outp", i_outp, ip * s, IU, TOL);
    check_one(where, "i_outn", i_outn, in * s, IU, TOL);
    if (tg - t_pd >= VSET) begin
      check_one(where, "v_outp", v_outp, ip * RL * vs, IU * RL, tolv);
      check_one(where, "v_outn", v_outn, in * RL * vs, IU * RL, tolv);
    end
  endtask

  // From each CLK fall; a stopped clock holds the checks back.
  always begin : judge
    @(negedge clk);
    #1     check_d("fall + 1 ns");
           check_sw("fall + 1 ns");
    #248   check_d("rise - 1 ns");
    #2     check_d("rise + 1 ns");
    #24.5  check_out("rise + 25.5 ns", TOLR);
    #224   check_out("fall - 0.5 ns", TOL);
  end

  // the logic at each change, a quarter nanosecond on (no zero-time glitch); the outputs at each
  // update of the model
  always @(dut.u_dec.d, dut.sw, dut.gclk) begin
    #0.25;
    if ($isunknown(dut.u_dec.d) || $isunknown(dut.sw) || $isunknown(dut.gclk)) unknown("logic");
  end
  always @(i_outp, i_outn, v_outp, v_outn)
    if (i_outp != i_outp || i_outn != i_outn || v_outp != v_outp || v_outn != v_outn) unknown("outputs");

  task automatic unknown(input string what);
    unknowns++;
    if (unknowns <= NSHOW)
      $display("UNKNOWN t=%0.1f ns: %s: %s: d = %05h, latch drivers = %05h, gated clock %b, outputs %g %g %g %g",
               $realtime, tag, what, dut.u_dec.d, dut.sw, dut.gclk, i_outp, i_outn, v_outp, v_outn);
  endtask

  // ---- stimulus ----
  always #(T / 2) if (!clk_hold) clk = ~clk;  // rises at 250, 750, ... ns; falls at 500, 1000, ...

  // the next CLK fall, and the code that goes on CODE there
  task automatic step(input int c);
    @(negedge clk);
    code = c[7:0];
  endtask

  // PD's rise; from a settled wave, the voltages 25 ns on fall through the load's pole
  task automatic pd_rise();
    real vp, vn;
    bit  settled;
    settled = ($realtime - t_pd >= VSET) && ($realtime - t_fall >= VSET) && ref_sw >= 0;
    vp = ref_sw * IU * RL * vshare($realtime);
    vn = (256 - ref_sw) * IU * RL * vshare($realtime);
    pd = 1'b1;
    if (settled) fork
      begin
        real tr, f;
        tr = $realtime;
        #25.5;
        f = $exp(-(t_model() - tr) / TP);
        n_pd++;
        check_one("PD rise + 25.5 ns", "i_outp", i_outp, 0.0, IU, TOL);
        check_one("PD rise + 25.5 ns", "i_outn", i_outn, 0.0, IU, TOL);
        check_one("PD rise + 25.5 ns", "v_outp", v_outp, vp * f, IU * RL, TOL);
        check_one("PD rise + 25.5 ns", "v_outn", v_outn, vn * f, IU * RL, TOL);
      end
    join_none
  endtask

  // One power-down from the fall now: PD rises `enter` ns on and falls `leave` ns after the fall
  // two periods later; five periods with the codes c0 + 41 k.
  task automatic pd_cycle(input int c0, input real enter, input real leave);
    #(enter) pd_rise();
    step(c0 + 41);
    step(c0 + 82);
    #(leave) pd = 1'b0;
    step(c0 + 123);
    step(c0 + 164);
  endtask

  // the sweep's phases: every nanosecond of the period but the rise itself (251 there), where the
  // gate's setup is broken and the simulator's order of events would decide
  function automatic real phase(input int o);
    return (o == 250) ? 251.0 : real'(o);
  endfunction

  initial begin
    rst_n = 0;                               // from an initial block: x -> 0 is a negedge
    #5 check_d("power-on reset, no clock edge yet");
    @(posedge clk) #1 check_d("power-on reset, first rise + 1 ns");

    // Lead-in in reset, CLK running, CODE moving; released at a fall.
    tag = "lead-in in reset";
    step(200); step(5); step(255); step(64);
    step(0); rst_n = 1;

    // Both formats: every code rising, scrambled, and jumps; offset binary falling too.
    for (int f = 0; f < 2; f++) begin
      tag = $sformatf("twos %0d, codes rising", f);
      twos = f[0];
      for (int c = 0; c < 256; c++) step(c);
      tag = $sformatf("twos %0d, codes falling", f);
      if (f == 0) for (int c = 255; c >= 0; c--) step(c);
      tag = $sformatf("twos %0d, codes scrambled", f);
      for (int j = 0; j < 256; j++) step((j * 167 + 89) % 256);
      tag = $sformatf("twos %0d, jumps", f);
      foreach (jumps[j]) step(jumps[j]);
    end

    // TWOS moved under a fixed code.
    tag = "twos toggling, code 0x00 and 0x7f";
    for (int j = 0; j < 8; j++) begin
      step(j < 4 ? 8'h00 : 8'h7f);
      twos = j[0];
    end

    // Asynchronous reset between edges (CLK low), held through a rise, released at a fall.
    tag = "asynchronous reset at fall + 100 ns";
    twos = 0;
    step(77); #100 rst_n = 0;
    step(99);
    step(3); rst_n = 1;
    step(250); step(128); step(0);

    // PD entered and left at every phase of the period, 1 ns apart; both formats.
    for (int o = 0; o < 500; o++) begin
      int l;
      l = (7 * o + 123) % 500;               // every phase too, in another order
      tag = $sformatf("PD sweep, enter at fall + %0.0f ns, leave at fall + %0.0f ns, twos %0d",
                      phase(o), phase(l), o % 2);
      step((o * 37 + 13) % 256);
      twos = o[0];
      pd_cycle((o * 37 + 13) % 256, phase(o), phase(l));
    end

    // RST_N asserted during power-down: released during it or after the wake, and once between
    // PD's rise and the fall that still passes (the latch drivers then take code 128).
    twos = 0;
    foreach (rst_enter[j]) begin
      tag = $sformatf("reset in power-down: PD at fall + %0.0f ns, RST_N low at PD + %0.0f ns, released ",
                      rst_enter[j], rst_after[j]);
      if (j % 2) tag = {tag, "after the wake"};      // not a ?: of two strings: Icarus pads it
      else       tag = {tag, "in power-down"};
      step(17 + 40 * j);
      fork
        begin
          #(rst_enter[j] + rst_after[j]) rst_n = 0;
        end
      join_none
      #(rst_enter[j]) pd_rise();
      step(200 - 9 * j);
      step(60 + 7 * j);
      if (j % 2 == 0) rst_n = 1;
      step(33 + j);
      #(rst_leave[j]) pd = 1'b0;
      step(250 - j);
      step(90 + 3 * j);
      if (j % 2 == 1) rst_n = 1;
      step(140 - 5 * j);
      step(201);
    end

    // CLK stopped in power-down: low, then high (an even number of half periods, so the phase holds).
    tag = "CLK stopped low in power-down";
    step(222);
    #100 pd_rise();
    #100 clk_hold = 1;                       // no rise at fall + 250
    #600 pd = 1'b0;                          // clock still stopped, low
    #300 clk_hold = 0;                       // rises again at fall + 1250
    step(11); step(180); step(180);
    tag = "CLK stopped high in power-down";
    step(45);
    #300 clk_hold = 1;                       // high from fall + 250
    #300 pd_rise();                          // the gate holds while CLK is high
    #800 clk_hold = 0;                       // falls again at fall + 1500
    step(46);
    #100 pd = 1'b0;
    step(47); step(48); step(49);

    // A last wake at full scale, long enough to come within 0.001 LSB of it.
    tag = "the last wake, twos 1, code 0x7f";
    twos = 1;
    step(8'h7f);
    #300 pd_rise();
    step(8'h7f); step(8'h7f);
    #100 pd = 1'b0;
    for (int j = 0; j < 70; j++) step(8'h7f);
    tag = "the end";
    step(8'h80); step(8'h80); step(8'h80);  // the last codes reach the judged instants

    $display("note: checks of d %0d, of the latch drivers %0d, of the outputs at %0d instants, of the fall after PD's rise at %0d",
             n_d, n_sw, n_out, n_pd);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin                              // a bench that hangs is a failure, not a pass
    #(6000 * T);
    $fatal(1, "logic_tb: time-out at %0.1f ns", $realtime);
  end
endmodule
