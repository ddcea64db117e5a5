// Test input of tests/model.test (written by hand): the model through one power-down at full scale.
//   PARAMS  parameter file ("" = nominal); T_WAKE the model's wake time (ns)
// TWOS high, CODE 0x7f: code 255 in the latch drivers from 500 ns. PD high from 3100 to 8100 ns
// (CLK low at both edges). Prints, from the model's own outputs:
//   fall_p, fall_n   V(t) / V(PD rise) 20 ns after PD's rise, each side
//   wake_us          from PD's fall until V(OUTP) - V(OUTN) stays within 0.5 LSB of its level
//                    before power-down, LSB = that level / 127, read every nanosecond
`timescale 1ns / 1ps

module pd_wake_tb #(
  parameter PARAMS = "",
  parameter real T_WAKE = 14500.0
);
  localparam real T_PD = 3100.0, T_UP = 8100.0;

  logic       clk = 1'b0, rst_n = 1'b0, pd = 1'b0, twos = 1'b1;
  logic [7:0] code = 8'h7f;
  real        i_outp, i_outn, v_outp, v_outn;

  cayda_dac #(.PARAMS(PARAMS), .T_WAKE(T_WAKE)) dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .twos(twos), .code(code),
    .i_outp(i_outp), .i_outn(i_outn), .v_outp(v_outp), .v_outn(v_outn));

  always #250 clk = ~clk;

  initial begin
    real vp0, vn0, vd0, lsb, t_out;
    #100 rst_n = 1'b1;
    #(T_PD - 100.5);                         // half a nanosecond off the model's updates
    vp0 = v_outp; vn0 = v_outn; vd0 = vp0 - vn0; lsb = vd0 / 127.0;
    #0.5 pd = 1'b1;
    #20.5 $display("fall_p = %.9f", v_outp / vp0);
    $display("fall_n = %.9f", v_outn / vn0);
    #(T_UP - T_PD - 21.0) pd = 1'b0;
    t_out = T_UP;
    #0.5;
    while ($realtime < T_UP + 3.0 * T_WAKE) begin
      if (v_outp - v_outn - vd0 > 0.5 * lsb || vd0 - (v_outp - v_outn) > 0.5 * lsb) t_out = $realtime - 0.5;
      #1;
    end
    $display("wake_us = %.6f", (t_out + 1.0 - T_UP) / 1000.0);
    $finish;
  end
endmodule
