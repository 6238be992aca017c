// Integral accumulator and first-order delta-sigma modulator of the fine bank. Each clk_ctrl cycle
// the accumulator (7 integer and 14 fractional bits) adds the sum of four bang-bang decisions,
// +1 for bb = 1 and -1 for bb = 0, scaled by 2^-shift, and clamps at 0.5 and 79.5. The modulator
// adds its own fractional residue to the accumulator and drives the integer part, 0 to 80, onto the
// 80 cells as a thermometer code, so its long-run mean equals the accumulator.

module pll_integral (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [3:0]  decisions,
  input  logic [3:0]  shift,
  input  logic        load,
  input  logic [22:0] load_value,
  output logic [20:0] code,
  output logic        at_min,
  output logic        at_max,
  output logic [79:0] fine
);

  localparam logic [20:0] CODE_RESET = 21'd655360;
  localparam logic [20:0] CODE_MIN   = 21'd8192;
  localparam logic [20:0] CODE_MAX   = 21'd1302528;

  logic signed [3:0]  vote;
  logic        [3:0]  scale;
  logic signed [22:0] step;
  logic signed [22:0] sum;
  logic        [20:0] code_next;
  logic        [13:0] residue;
  logic        [20:0] dither;
  logic        [6:0]  level;
  logic        [79:0] thermometer;

  // Decision sum
  always_comb begin
    vote = -4'sd4;
    for (int i = 0; i < 4; i++)
      vote = vote + (decisions[i] ? 4'sd2 : 4'sd0);
  end

  // Scaled step
  // Shifts above 14 would fall below the accumulator's LSB, so they act as 14.
  assign scale = (shift > 4'd14) ? 4'd0 : 4'd14 - shift;
  assign step  = 23'(vote) <<< scale;

  // Accumulator with clamps
  // A load is signed, in units of 2^-14 of a step, and clamps like a step does.
  always_comb
    if (load)
      sum = signed'(load_value);
    else if (enable)
      sum = signed'({2'b0, code}) + step;
    else
      sum = signed'({2'b0, code});

  assign code_next = (sum < signed'({2'b0, CODE_MIN})) ? CODE_MIN :
                     (sum > signed'({2'b0, CODE_MAX})) ? CODE_MAX : sum[20:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      code <= CODE_RESET;
    else
      code <= code_next;

  assign at_min = code == CODE_MIN;
  assign at_max = code == CODE_MAX;

  // First-order modulator
  assign dither = code + {7'b0, residue};
  assign level  = dither[20:14];

  always_comb
    for (int i = 0; i < 80; i++)
      thermometer[i] = 7'(i) < level;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue <= '0;
      fine    <= {40'b0, {40{1'b1}}};
    end else begin
      residue <= dither[13:0];
      fine    <= thermometer;
    end

endmodule
