// pll_ctrl keeps the fine and coarse banks of the oscillator in step with the reference. It runs
// from clk_ref, divides it by four to make clk_ctrl, and holds the logic in reset until 16 clean
// clk_ref edges have followed rst_n. Bang-bang decisions and the phase window are captured on the
// falling edge of clk_ref and handed four at a time to the clk_ctrl domain, where the sequencer,
// the frequency count, the integral path, the lock rules and the registers live. In manual mode
// the registers set the codes and pfd_en.

module pll_ctrl (
  input  logic        clk_ref,
  input  logic        clk_fb,
  input  logic        bb,
  input  logic        win,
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

  localparam logic [6:0] VCO_DELAY = 7'd1;
  localparam logic [3:0] IDLE      = 4'd0;

  // 94 clk_ctrl cycles are 1.2 us at the nominal reference.
  localparam logic [6:0] POWER_READY = VCO_DELAY + 7'd94;

  logic [15:0] ref_ready;
  logic        ref_rst_n;
  logic        ref_run;
  logic [1:0]  ref_phase;
  logic [3:0]  bb_shift;
  logic [3:0]  bb_pack;
  logic [3:0]  win_shift;
  logic [3:0]  win_pack;
  logic        ctrl_rst_n;
  logic [6:0]  power_count;
  logic        power_ready;
  logic [4:0]  ctrl_reg;
  logic        window_clear;
  logic [15:0] coarse_reg;
  logic [15:0] fine_reg;
  logic [15:0] gain_reg;
  logic [3:0]  search_log2;
  logic [3:0]  correct_log2;
  logic [6:0]  band_counts;
  logic [8:0]  band_fine;
  logic [2:0]  icp;
  logic        fine_write;
  logic [15:0] status;
  logic        automatic_mode;
  logic [3:0]  shift;
  logic        integral_enable;
  logic        load;
  logic [22:0] load_value;
  logic [20:0] fine_code;
  logic        at_min;
  logic        at_max;
  logic [11:0] gray;
  logic        window_start;
  logic [3:0]  window_log2;
  logic        window_done;
  logic [11:0] window_count;
  logic        window_stopped;
  logic        run_long;
  logic        run_over;
  logic        span_done;
  logic [3:0]  state;
  logic [6:0]  sequencer_coarse;
  logic        sequencer_pfd_en;
  logic        sequencer_integral;
  logic [3:0]  sequencer_shift;
  logic        sequencer_load;
  logic [22:0] sequencer_load_value;
  logic        tracking;
  logic        lock_clear;
  logic        sequencer_locked;
  logic        sequencer_lol;
  logic [1:0]  lol_cause;
  logic        cal_fail;
  logic [2:0]  cause;
  logic [1:0]  recentres;
  logic        searching;
  logic        search_start;
  logic        window_event;
  logic        window_lol;
  logic        window_armed;
  logic        window_fault_lock;
  logic        window_fault_search;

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

  // Decision and window capture on the falling edge
  always_ff @(negedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      bb_shift  <= '0;
      win_shift <= '0;
    end else begin
      bb_shift  <= {bb_shift[2:0], bb};
      win_shift <= {win_shift[2:0], win};
    end

  // Four decisions and window readings per clk_ctrl cycle
  // bb_pack and win_pack are loaded on the clk_ref edge where clk_ctrl falls, so they are steady
  // for two clk_ref periods on either side of the clk_ctrl rising edge that reads them. Constrain
  // both as two-cycle paths.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      bb_pack  <= '0;
      win_pack <= '0;
    end else if (ref_phase == 2'd3) begin
      bb_pack  <= bb_shift;
      win_pack <= win_shift;
    end

  // clk_ctrl domain reset
  // Release on the clk_ref edge where clk_ctrl falls, half a clk_ctrl period ahead of its next
  // rising edge. Both clocks come from the same edge, so no synchroniser is needed.
  always_ff @(posedge clk_ref or negedge ref_run)
    if (!ref_run)
      ctrl_rst_n <= 1'b0;
    else if (ref_phase == 2'd3)
      ctrl_rst_n <= 1'b1;

  // Power-up sequence
  // bias_en and vco_en rise whatever CTRL holds, so a manual run finds the oscillator going.
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n)
    if (!ctrl_rst_n) begin
      bias_en     <= 1'b0;
      vco_en      <= 1'b0;
      power_ready <= 1'b0;
      power_count <= '0;
    end else begin
      bias_en <= 1'b1;
      if (bias_en && power_count != POWER_READY)
        power_count <= power_count + 7'd1;
      vco_en      <= power_count >= VCO_DELAY;
      power_ready <= power_count == POWER_READY;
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
    .pready       (pready),
    .ctrl_reg     (ctrl_reg),
    .window_clear (window_clear),
    .coarse_reg   (coarse_reg),
    .fine_reg     (fine_reg),
    .gain_reg     (gain_reg),
    .search_log2  (search_log2),
    .correct_log2 (correct_log2),
    .band_counts  (band_counts),
    .band_fine    (band_fine),
    .icp          (icp),
    .fine_write   (fine_write),
    .status       (status),
    .codes        ({1'b0, coarse, 1'b0, fine_code[20:14]}),
    .count        (window_count),
    .phase        ({window_fault_search, window_fault_lock, window_armed, window_lol})
  );

  assign status = {run_long && tracking, recentres, lol_cause, cause, at_min || at_max,
                   cal_fail, lol, locked, state};

  // Frequency count
  pll_gray gray_counter (
    .clk_fb (clk_fb),
    .rst_n  (ref_rst_n),
    .gray   (gray)
  );

  pll_counter counter (
    .clk         (clk_ctrl),
    .rst_n       (ctrl_rst_n),
    .gray        (gray),
    .start       (window_start),
    .length_log2 (window_log2),
    .done        (window_done),
    .count       (window_count),
    .stopped     (window_stopped)
  );

  // Lock detection
  pll_lock lock (
    .clk       (clk_ctrl),
    .rst_n     (ctrl_rst_n),
    .active    (tracking),
    .clear     (lock_clear),
    .decisions (bb_pack),
    .code      (fine_code),
    .run_long  (run_long),
    .run_over  (run_over),
    .span_done (span_done)
  );

  // Sequencer
  // It runs while CTRL asks for enable and auto.
  assign automatic_mode = ctrl_reg[1];

  pll_sequencer sequencer (
    .clk          (clk_ctrl),
    .rst_n        (ctrl_rst_n),
    .run          (ctrl_reg[0] && ctrl_reg[1]),
    .relock       (ctrl_reg[2]),
    .window_relock (ctrl_reg[4]),
    .power_ready  (power_ready),
    .start_shift  (gain_reg[7:4]),
    .track_shift  (gain_reg[3:0]),
    .search_log2  (search_log2),
    .correct_log2 (correct_log2),
    .band_counts  (band_counts),
    .band_fine    (band_fine),
    .code         (fine_code),
    .at_min       (at_min),
    .at_max       (at_max),
    .window_done  (window_done),
    .window_count (window_count),
    .window_stopped (window_stopped),
    .run_long     (run_long),
    .run_over     (run_over),
    .span_done    (span_done),
    .window_event (window_event),
    .state        (state),
    .coarse       (sequencer_coarse),
    .pfd_en       (sequencer_pfd_en),
    .integral_on  (sequencer_integral),
    .shift        (sequencer_shift),
    .load         (sequencer_load),
    .load_value   (sequencer_load_value),
    .window_start (window_start),
    .window_log2  (window_log2),
    .tracking     (tracking),
    .searching    (searching),
    .search_start (search_start),
    .lock_clear   (lock_clear),
    .locked       (sequencer_locked),
    .lol          (sequencer_lol),
    .lol_cause    (lol_cause),
    .cal_fail     (cal_fail),
    .cause        (cause),
    .recentres    (recentres)
  );

  // Phase window
  pll_window window (
    .clk          (clk_ctrl),
    .rst_n        (ctrl_rst_n),
    .idle         (state == IDLE),
    .search_start (search_start),
    .searching    (searching),
    .tracking     (tracking),
    .locked       (sequencer_locked),
    .clear        (window_clear),
    .readings     (win_pack),
    .event_low    (window_event),
    .window_lol   (window_lol),
    .armed        (window_armed),
    .fault_lock   (window_fault_lock),
    .fault_search (window_fault_search)
  );

  // Gain selection
  // GAIN hold keeps the loop at the schedule's start shift in either mode.
  always_comb
    if (gain_reg[15])
      shift = gain_reg[7:4];
    else if (automatic_mode)
      shift = sequencer_shift;
    else
      shift = gain_reg[3:0];

  // Integral path
  // A FINE write wins over a load by the sequencer in the same cycle.
  assign integral_enable = (automatic_mode ? sequencer_integral : ctrl_reg[0]) && !fine_reg[15];
  assign load            = fine_write || sequencer_load;
  assign load_value      = fine_write ? {2'b0, fine_reg[14:0], 6'b0} : sequencer_load_value;

  pll_integral integral (
    .clk        (clk_ctrl),
    .rst_n      (ctrl_rst_n),
    .enable     (integral_enable),
    .decisions  (bb_pack),
    .shift      (shift),
    .load       (load),
    .load_value (load_value),
    .code       (fine_code),
    .at_min     (at_min),
    .at_max     (at_max),
    .fine       (fine)
  );

  // PFD enable on the falling edge
  // pfd_en moves half a reference period away from the rising edges that the PFD compares, so
  // the first pair it sees after enable is always a whole one.
  always_ff @(negedge clk_ref or negedge ctrl_rst_n)
    if (!ctrl_rst_n)
      pfd_en <= 1'b0;
    else
      pfd_en <= automatic_mode ? sequencer_pfd_en : ctrl_reg[3];

  // Outputs
  assign coarse = (!automatic_mode || coarse_reg[15]) ? coarse_reg[6:0] : sequencer_coarse;
  assign locked = sequencer_locked;
  assign lol    = sequencer_lol || window_lol;

endmodule
