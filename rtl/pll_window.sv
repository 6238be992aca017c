// Phase-window rule of loss of lock. A second sampler reads a clock a quarter of a clk_fb period
// ahead of clk_fb on the reference edge, so it reads high while the reference lies within about
// 0.8 ns of the feedback edge. The rule arms only after the band search has seen both levels and
// the lock qualification has seen only high ones. Once armed, a clk_ctrl cycle in lock with any of
// its four readings low is a window event.

module pll_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       idle,
  input  logic       search_start,
  input  logic       searching,
  input  logic       tracking,
  input  logic       locked,
  input  logic       clear,
  input  logic [3:0] readings,
  output logic       event_low,
  output logic       window_lol,
  output logic       armed,
  output logic       fault_lock,
  output logic       fault_search
);

  localparam logic [6:0] CLEAN_CYCLES = 7'd64;

  logic       seen_high;
  logic       seen_low;
  logic [6:0] clean;
  logic       locked_last;
  logic       requalify;
  logic       both_levels;
  logic       qualified;

  assign both_levels = seen_high && seen_low;
  assign qualified   = locked && !locked_last;
  assign event_low   = armed && tracking && locked && readings != 4'b1111;

  // Levels read in the band search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      seen_high <= 1'b0;
      seen_low  <= 1'b0;
    end else if (idle || search_start) begin
      seen_high <= 1'b0;
      seen_low  <= 1'b0;
    end else if (searching) begin
      seen_high <= seen_high || readings != 4'b0000;
      seen_low  <= seen_low || readings != 4'b1111;
    end

  // Cycles in a row with every reading high
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      clean <= '0;
    else if (readings != 4'b1111)
      clean <= '0;
    else if (clean != CLEAN_CYCLES)
      clean <= clean + 7'd1;

  // Arming and faults
  // The first lock after a search must find the window clean for the whole 64-cycle span. A lock
  // qualified again after a lol follows a phase excursion that the proportional path is still
  // removing, so there the rule arms later, once 64 clean cycles have passed, and only a window
  // that still reads low when lock is declared counts as a fault.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked_last  <= 1'b0;
      requalify    <= 1'b0;
      armed        <= 1'b0;
      fault_lock   <= 1'b0;
      fault_search <= 1'b0;
    end else if (idle || search_start) begin
      locked_last  <= 1'b0;
      requalify    <= 1'b0;
      armed        <= 1'b0;
      fault_lock   <= 1'b0;
      fault_search <= 1'b0;
    end else begin
      locked_last <= locked;
      if (qualified) begin
        requalify <= 1'b1;
        if (!both_levels)
          fault_search <= 1'b1;
        if (requalify ? clean == 7'd0 : clean != CLEAN_CYCLES)
          fault_lock <= 1'b1;
      end
      if (!locked || event_low)
        armed <= 1'b0;
      else if (both_levels && !fault_lock && !fault_search && clean == CLEAN_CYCLES)
        armed <= 1'b1;
    end

  // Window lol, held until cleared by CTRL or the sequencer goes idle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      window_lol <= 1'b0;
    else if (idle || clear)
      window_lol <= 1'b0;
    else if (event_low)
      window_lol <= 1'b1;

endmodule
