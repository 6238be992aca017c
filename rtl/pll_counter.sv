// Frequency count of clk_fb over a window of reference cycles. The Gray counter is sampled by a
// two-stage synchroniser and turned back into binary every clk_ctrl cycle. A window takes that
// value on its start and again 2^(log2 - 2) clk_ctrl cycles later, so it spans exactly 2^log2
// reference cycles, and the difference is the count of clk_fb edges, within one.

module pll_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] gray,
  input  logic        start,
  input  logic [3:0]  length_log2,
  output logic        done,
  output logic [11:0] count,
  output logic        stopped
);

  (* async_reg = "true" *) logic [11:0] gray_meta;
  (* async_reg = "true" *) logic [11:0] gray_sync;
  logic [11:0] binary;
  logic [11:0] sampled;
  logic [11:0] sampled_last;
  logic [11:0] base;
  logic [9:0]  remaining;
  logic        busy;
  logic        finished;

  // Gray to binary
  always_comb begin
    binary[11] = gray_sync[11];
    for (int i = 10; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray_sync[i];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta    <= '0;
      gray_sync    <= '0;
      sampled      <= '0;
      sampled_last <= '0;
    end else begin
      gray_meta    <= gray;
      gray_sync    <= gray_meta;
      sampled      <= binary;
      sampled_last <= sampled;
    end

  // Window
  // clk_fb makes at least three edges in every clk_ctrl cycle, so a count that did not move in
  // the window's last cycle means clk_fb has stopped, even where the window counted edges before.
  // A start while a window runs begins a new one. A window that ended on the edge where the next
  // one starts is dropped, because its count belongs to the state that asked for it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      finished  <= 1'b0;
      base      <= '0;
      remaining <= '0;
      count     <= '0;
      stopped   <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        base      <= sampled;
        remaining <= 10'((11'd1 << (length_log2 - 4'd2)) - 11'd1);
      end else if (busy) begin
        if (remaining == 10'd0) begin
          busy     <= 1'b0;
          finished <= 1'b1;
          count    <= sampled - base;
          stopped  <= sampled == sampled_last;
        end else begin
          remaining <= remaining - 10'd1;
        end
      end
    end

  assign done = finished && !start;

endmodule
