// Free-running Gray counter on clk_fb. A binary count feeds a registered Gray copy, so exactly
// one output bit moves on each clk_fb edge and clk_ctrl can sample it at any time. This is the
// only logic on clk_fb, and nothing waits on it, so a dead oscillator leaves the count still.

module pll_gray (
  input  logic        clk_fb,
  input  logic        rst_n,
  output logic [11:0] gray
);

  logic [11:0] binary;

  // The reset is released without a clk_fb synchroniser. A count that starts unevenly only
  // upsets the first sample, which comes long before the first window.
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 12'd1;
      gray   <= (binary + 12'd1) ^ ((binary + 12'd1) >> 1);
    end

endmodule
