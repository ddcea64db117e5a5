// cayda_decoder: CAYDA's code decoder and its 19-bit output register.
// code[7:4] -> 15 thermometer lines d[14:0] (d[i] = 1 iff code[7:4] > i), one per unary cell;
// code[3:0] -> d[18:15] straight, one per binary cell (N = 1, 2, 4, 8).
// CODE changes at CLK fall, this register takes it at CLK rise, and the latch drivers pass it on
// at the next CLK fall. No delay cells behind the register.
// twos high takes code as two's complement: code[7] is inverted before the decode.
// rst_n low resets the register asynchronously to mid-scale, code 128: d[7:0] = 1, the rest 0.
module cayda_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        twos,
  input  logic [7:0]  code,
  output logic [18:0] d
);
  localparam logic [18:0] D_RESET = 19'h000FF;  // code 128: eight unary cells on

  logic [3:0]  msb;
  logic [14:0] therm;
  logic [18:0] d_next;

  assign msb = {code[7] ^ twos, code[6:4]};   // offset binary either way
  for (genvar i = 0; i < 15; i++) begin : g_therm
    assign therm[i] = (msb > 4'(i));   // unary cell i on iff the MSBs exceed i
  end
  assign d_next = {code[3:0], therm};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d <= D_RESET;
    else        d <= d_next;
endmodule
