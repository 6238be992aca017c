// pll_ctrl and its register writes behind a few vector ports for d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries each port in one 32-bit word and hangs on a wider port, so
// the fine code leaves through three ports of at most 32 bits behind the 14 other outputs.
module pll_ctrl_cosim (
  input  logic [3:0]  din,
  output logic [13:0] dout,
  output logic [31:0] fine_low,
  output logic [31:0] fine_mid,
  output logic [15:0] fine_high
);

  logic [3:0]  din_held;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pready;
  logic        clk_ctrl;
  logic        pfd_en;
  logic        bias_en;
  logic        vco_en;
  logic        locked;
  logic        lol;
  logic [6:0]  coarse;
  logic [79:0] fine;
  logic        done;

  // Input hysteresis
  // adc_bridge reports an unknown level between its thresholds, and 0 to x counts as a posedge in
  // Verilog, so every edge would clock twice. Each input keeps its last known level instead.
  always @(din)
    for (int i = 0; i < 4; i++)
      if (!$isunknown(din[i]))
        din_held[i] = din[i];

  pll_ctrl dut (
    .clk_ref  (din_held[0]),
    .clk_fb   (din_held[1]),
    .bb       (din_held[2]),
    .rst_n    (din_held[3]),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .clk_ctrl (clk_ctrl),
    .locked   (locked),
    .lol      (lol),
    .coarse   (coarse),
    .fine     (fine),
    .pfd_en   (pfd_en),
    .bias_en  (bias_en),
    .vco_en   (vco_en)
  );

  reg_writer writer (
    .clk     (clk_ctrl),
    .pready  (pready),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .done    (done)
  );

  assign dout      = {done, coarse, lol, locked, vco_en, bias_en, pfd_en, clk_ctrl};
  assign fine_low  = fine[31:0];
  assign fine_mid  = fine[63:32];
  assign fine_high = fine[79:64];

endmodule
