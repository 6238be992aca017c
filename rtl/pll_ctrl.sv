// pll_ctrl keeps the fine and coarse banks of the oscillator in step with the reference. It runs
// from clk_ref, divides it by four to make clk_ctrl, and holds the logic in reset until 16 clean
// clk_ref edges have followed rst_n. Bang-bang decisions are captured on the falling edge of clk_ref
// and handed four at a time to the clk_ctrl domain, where the integral path and the registers live.

module pll_ctrl (
  input  logic        clk_ref,
  input  logic        clk_fb,
  input  logic        bb,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        clk_ctrl,
  output logic        locked,
  output logic        lol,
  output logic [6:0]  coarse,
  output logic [79:0] fine,
  output logic        pfd_en,
  output logic        bias_en,
  output logic        vco_en
);

  localparam int VCO_DELAY = 1;

  logic [15:0] ref_ready;
  logic        ref_rst_n;
  logic        ref_run;
  logic [1:0]  ref_phase;
  logic [3:0]  bb_shift;
  logic [3:0]  bb_pack;
  logic        ctrl_rst_n;
  logic [4:0]  vco_count;
  logic [3:0]  ctrl_reg;
  logic [15:0] coarse_reg;
  logic [15:0] fine_reg;
  logic [15:0] gain_reg;
  logic        fine_write;
  logic [3:0]  shift;
  logic [20:0] fine_code;

  // Reset release after 16 clk_ref edges
  // The first two stages double as the rst_n synchroniser.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      ref_ready <= '0;
    else
      ref_ready <= {ref_ready[14:0], 1'b1};

  assign ref_rst_n = ref_ready[1];
  assign ref_run   = ref_ready[15];

  // Divide by four
  // The divider runs as soon as rst_n is synchronised, so clk_ctrl is already toggling while the
  // internal reset is still held and long before bias_en rises.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_phase <= '0;
    else
      ref_phase <= ref_phase + 2'd1;

  assign clk_ctrl = ref_phase[1];

  // Decision capture on the falling edge
  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      bb_shift <= '0;
    else
      bb_shift <= {bb_shift[2:0], bb};

  // Four decisions per clk_ctrl cycle
  // bb_pack is loaded on the clk_ref edge where clk_ctrl falls, so it is steady for two clk_ref
  // periods on either side of the clk_ctrl rising edge that reads it. Constrain it as a two-cycle path.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)
      bb_pack <= '0;
    else if (ref_phase == 2'd3)
      bb_pack <= bb_shift;

  // clk_ctrl domain reset
  // Release on the clk_ref edge where clk_ctrl falls, half a clk_ctrl period ahead of its next
  // rising edge. Both clocks come from the same edge, so no synchroniser is needed.
  always_ff @(posedge clk_ref or negedge ref_run)
    if (!ref_run)
      ctrl_rst_n <= 1'b0;
    else if (ref_phase == 2'd3)
      ctrl_rst_n <= 1'b1;

  // Power-up sequence
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n)
    if (!ctrl_rst_n) begin
      bias_en   <= 1'b0;
      vco_en    <= 1'b0;
      vco_count <= '0;
    end else begin
      bias_en <= 1'b1;
      if (bias_en && vco_count != 5'(VCO_DELAY))
        vco_count <= vco_count + 5'd1;
      vco_en <= vco_count == 5'(VCO_DELAY);
    end

  // Registers
  pll_regs regs (
    .clk        (clk_ctrl),
    .rst_n      (ctrl_rst_n),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .ctrl_reg   (ctrl_reg),
    .coarse_reg (coarse_reg),
    .fine_reg   (fine_reg),
    .gain_reg   (gain_reg),
    .fine_write (fine_write),
    .codes      ({1'b0, coarse, 1'b0, fine_code[20:14]})
  );

  // Gain selection
  // GAIN hold keeps the loop at the schedule's start shift.
  assign shift = gain_reg[15] ? gain_reg[7:4] : gain_reg[3:0];

  // Integral path
  pll_integral integral (
    .clk       (clk_ctrl),
    .rst_n     (ctrl_rst_n),
    .enable    (ctrl_reg[0] && !fine_reg[15]),
    .decisions (bb_pack),
    .shift     (shift),
    .load      (fine_write),
    .load_code (fine_reg[14:0]),
    .code      (fine_code),
    .fine      (fine)
  );

  // PFD enable on the falling edge
  // pfd_en moves half a reference period away from the rising edges that the PFD compares, so
  // the first pair it sees after enable is always a whole one.
  always_ff @(negedge clk_ref or negedge ctrl_rst_n)
    if (!ctrl_rst_n)
      pfd_en <= 1'b0;
    else
      pfd_en <= ctrl_reg[3];

  // Outputs
  assign coarse = coarse_reg[6:0];
  assign locked = 1'b0;
  assign lol    = 1'b0;

endmodule
