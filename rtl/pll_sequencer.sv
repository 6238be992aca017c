// Start-up, calibration and lock sequencer of the loop in auto mode. After the power-up wait it
// searches the coarse code by successive approximation with the PFD off, corrects it once from a
// longer count, then enables the PFD and steps the integral gain down on a fixed schedule, with
// up to two re-centres of the fine code and up to four rescues from a clamp. At the tracking gain
// it qualifies lock, watches for its loss, and holds its codes with a cause when calibration fails.
// A phase-window event drops lock without the rules' lol and restarts only when asked to.

module pll_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        relock,
  input  logic        window_relock,
  input  logic        power_ready,
  input  logic [3:0]  start_shift,
  input  logic [3:0]  track_shift,
  input  logic [3:0]  search_log2,
  input  logic [3:0]  correct_log2,
  input  logic [6:0]  band_counts,
  input  logic [8:0]  band_fine,
  input  logic [20:0] code,
  input  logic        at_min,
  input  logic        at_max,
  input  logic        window_done,
  input  logic [11:0] window_count,
  input  logic        window_stopped,
  input  logic        run_long,
  input  logic        run_over,
  input  logic        span_done,
  input  logic        window_event,
  output logic [3:0]  state,
  output logic [6:0]  coarse,
  output logic        pfd_en,
  output logic        integral_on,
  output logic [3:0]  shift,
  output logic        load,
  output logic [22:0] load_value,
  output logic        window_start,
  output logic [3:0]  window_log2,
  output logic        tracking,
  output logic        searching,
  output logic        search_start,
  output logic        lock_clear,
  output logic        locked,
  output logic        lol,
  output logic [1:0]  lol_cause,
  output logic        cal_fail,
  output logic [2:0]  cause,
  output logic [1:0]  recentres
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] POWER   = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] CORRECT = 4'd3;
  localparam logic [3:0] PULLIN  = 4'd4;
  localparam logic [3:0] GAIN2   = 4'd5;
  localparam logic [3:0] GAIN4   = 4'd6;
  localparam logic [3:0] GAIN6   = 4'd7;
  localparam logic [3:0] GAIN8   = 4'd8;
  localparam logic [3:0] TRACK   = 4'd9;
  localparam logic [3:0] HOLD    = 4'd10;

  localparam logic [2:0] CAUSE_NO_EDGE   = 3'd1;
  localparam logic [2:0] CAUSE_COUNT     = 3'd2;
  localparam logic [2:0] CAUSE_CLAMP     = 3'd3;
  localparam logic [2:0] CAUSE_WATCHDOG  = 3'd4;

  localparam logic [1:0] LOL_CLAMP = 2'd1;
  localparam logic [1:0] LOL_COUNT = 2'd2;
  localparam logic [1:0] LOL_RUN   = 2'd3;

  localparam logic [22:0] CODE_CENTRE = 23'd655360;

  // The oscillator and the synchroniser's three-cycle latency must settle between a coarse
  // move and the start of the next window.
  localparam logic [9:0] SETTLE_CYCLES = 10'd4;
  localparam logic [9:0] PULLIN_CYCLES = 10'd16;
  localparam logic [9:0] STAGE_CYCLES  = 10'd32;
  localparam logic [9:0] LAST_CYCLES   = 10'd16;
  localparam logic [5:0] CLAMP_CYCLES  = 6'd32;
  localparam logic [9:0] WATCHDOG      = 10'd1023;

  logic [9:0]  timer;
  logic [9:0]  watchdog;
  logic [1:0]  phase;
  logic [6:0]  mask;
  logic [5:0]  clamp_count;
  logic [2:0]  rescues;
  logic        ever_locked;
  logic        last_valid;
  logic        last_close;
  logic        recentre_pending;
  logic        recentre_up;
  logic        recentre_stop;
  logic [6:0]  distance_before;
  logic [13:0] div_numerator;
  logic [7:0]  div_remainder;
  logic [13:0] div_quotient;
  logic [3:0]  div_steps;
  logic        move_up;

  logic [3:0]  state_last;
  logic [6:0]  coarse_last;
  logic        moved;
  logic [11:0] window_length;
  logic signed [12:0] error;
  logic [11:0] error_size;
  logic        count_off;
  logic        no_edge;
  logic [6:0]  distance;
  logic        far;
  logic        can_up;
  logic        can_down;
  logic        clamped;
  logic        clamp_due;
  logic        settled;
  logic [7:0]  remainder_shifted;
  logic [14:0] rounded;
  logic [6:0]  move;
  logic [7:0]  coarse_up;
  logic [7:0]  coarse_down;
  logic [22:0] fine_band;
  logic [6:0]  search_kept;
  logic [5:0]  search_gap;
  logic [7:0]  search_end;

  // Count error of the window that just ended
  assign window_log2   = (state == SEARCH) ? search_log2 : correct_log2;
  assign window_length = 12'(13'd1 << window_log2);
  assign error         = signed'({1'b0, window_count}) - signed'({1'b0, window_length});
  assign error_size    = error[12] ? 12'(-error) : error[11:0];
  assign count_off     = error_size > (window_length >> 3);
  assign no_edge       = window_count == 12'd0 || window_stopped;

  // Re-centre test
  // The fine code is too far out when its distance from 40 exceeds BANDF / 2 + 2, which in the
  // 1/16-step units of BANDF reads 32 distance > BANDF + 64.
  assign distance  = (code[20:14] > 7'd40) ? code[20:14] - 7'd40 : 7'd40 - code[20:14];
  assign far       = {distance, 5'b0} > {3'b0, band_fine} + 12'd64;
  assign can_up    = coarse != 7'd127;
  assign can_down  = coarse != 7'd0;
  assign fine_band = {10'b0, band_fine, 4'b0} << 6;

  // Correction by division
  // The quotient is 2 |error| / BAND with BAND in 1/16 count, and (q + 1) / 2 rounds it.
  assign remainder_shifted = {div_remainder[6:0], div_numerator[13]};
  assign rounded           = {1'b0, div_quotient} + 15'd1;
  assign move              = (rounded[14:1] > 14'd127) ? 7'd127 : rounded[7:1];
  assign coarse_up         = ({1'b0, coarse} + {1'b0, move} > 8'd127) ? 8'd127 : {1'b0, coarse} + {1'b0, move};
  assign coarse_down       = ({1'b0, move} > {1'b0, coarse}) ? 8'd0 : {1'b0, coarse} - {1'b0, move};

  // Hand-off from the search to the correction
  // The search stops up to one search count (78 MHz at the defaults) plus a band fast of the
  // target, so the correction window starts half a search count slower. Taking a band as one
  // correction count, that is 2^(correct - search - 1) bands, 2 at the defaults. The correction
  // then moves the code by about three bands at most, so a real band step that differs from
  // BAND adds little to the residual.
  assign search_kept = (error > 0) ? coarse : coarse & ~mask;
  assign search_gap  = (correct_log2 > search_log2) ? 6'd1 << (correct_log2 - search_log2 - 4'd1) : 6'd0;
  assign search_end  = {1'b0, search_kept} + {2'b0, search_gap};

  // Clamp timer
  // A coarse move starts it again. It runs on through the gain stages, because a clamp in
  // acquisition usually begins part of the way through one.
  assign clamped   = integral_on && (at_min || at_max);
  assign moved     = state != state_last || coarse != coarse_last;

  // The count restarts only on the edge after a coarse move, so it is not read in that cycle.
  // Otherwise a rescue would be followed at once by a second one on the same clamp.
  assign clamp_due = clamp_count == CLAMP_CYCLES && !moved;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      clamp_count <= '0;
    else if (!clamped || coarse != coarse_last)
      clamp_count <= '0;
    else if (clamp_count != CLAMP_CYCLES)
      clamp_count <= clamp_count + 6'd1;

  // Lock, and the clearing of a rule's lol, also need the conditions of two rules to be clear. A
  // code held on a clamp, or a sign run long enough to raise the gain, can sit still within one
  // step while the loop is not tracking at all.
  assign settled = !at_min && !at_max && !run_long;

  // Gain and path enables by state
  // The states from PULLIN to TRACK are numbered in the order they run.
  assign tracking     = state == TRACK;
  assign searching    = state == SEARCH || state == CORRECT;
  assign search_start = state == SEARCH && state_last != SEARCH;

  always_comb begin
    integral_on = state >= GAIN2 && state <= TRACK;
    pfd_en      = state >= PULLIN && state <= TRACK;
    case (state)
      GAIN4:   shift = later_shift(start_shift, 3'd2);
      GAIN6:   shift = later_shift(start_shift, 3'd4);
      GAIN8:   shift = later_shift(start_shift, 3'd6);
      TRACK:   shift = run_long ? later_shift(start_shift, 3'd6) : track_shift;
      default: shift = start_shift;
    endcase
  end

  function automatic logic [3:0] later_shift(input logic [3:0] start, input logic [2:0] offset);
    logic [4:0] sum;
    sum = {1'b0, start} + {2'b0, offset};
    return sum[4] ? 4'd15 : sum[3:0];
  endfunction

  // Sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= IDLE;
      state_last       <= IDLE;
      coarse_last      <= 7'd64;
      coarse           <= 7'd64;
      timer            <= '0;
      watchdog         <= '0;
      phase            <= '0;
      mask             <= '0;
      rescues          <= '0;
      recentres        <= '0;
      ever_locked      <= 1'b0;
      last_valid       <= 1'b0;
      last_close       <= 1'b0;
      recentre_pending <= 1'b0;
      recentre_up      <= 1'b0;
      recentre_stop    <= 1'b0;
      distance_before  <= '0;
      div_numerator    <= '0;
      div_remainder    <= '0;
      div_quotient     <= '0;
      div_steps        <= '0;
      move_up          <= 1'b0;
      load             <= 1'b0;
      load_value       <= '0;
      window_start     <= 1'b0;
      lock_clear       <= 1'b0;
      locked           <= 1'b0;
      lol              <= 1'b0;
      lol_cause        <= '0;
      cal_fail         <= 1'b0;
      cause            <= '0;
    end else begin
      load         <= 1'b0;
      window_start <= 1'b0;
      lock_clear   <= 1'b0;
      state_last   <= state;
      coarse_last  <= coarse;

      // Watchdog
      // Each search step and each state gets the same allowance, which is far above the
      // longest window. Tracking after the first lock is open-ended.
      if (moved || (window_start && state <= CORRECT))
        watchdog <= '0;
      else if (watchdog != WATCHDOG)
        watchdog <= watchdog + 10'd1;

      if (!run) begin
        state         <= IDLE;
        locked        <= 1'b0;
        lol           <= 1'b0;
        lol_cause     <= '0;
        cal_fail      <= 1'b0;
        cause         <= '0;
        ever_locked   <= 1'b0;
      end else if (watchdog == WATCHDOG && state != IDLE && state != HOLD
                   && !(state == TRACK && ever_locked)) begin
        state    <= HOLD;
        cal_fail <= 1'b1;
        cause    <= CAUSE_WATCHDOG;
        locked   <= 1'b0;
      end else begin
        case (state)

          IDLE: state <= POWER;

          POWER:
            if (power_ready)
              state <= SEARCH;

          // Successive approximation, most significant bit first
          // A count above the window length means the trial code is still fast, so its bit stays.
          SEARCH:
            if (state_last != SEARCH) begin
              coarse           <= 7'd64;
              mask             <= 7'd64;
              phase            <= 2'd0;
              timer            <= SETTLE_CYCLES;
              rescues          <= '0;
              recentres        <= '0;
              recentre_pending <= 1'b0;
              recentre_stop    <= 1'b0;
              last_valid       <= 1'b0;
              ever_locked      <= 1'b0;
              load             <= 1'b1;
              load_value       <= CODE_CENTRE;
            end else if (phase == 2'd0) begin
              if (timer == 10'd0) begin
                window_start <= 1'b1;
                phase        <= 2'd1;
              end else begin
                timer <= timer - 10'd1;
              end
            end else if (window_done) begin
              if (no_edge) begin
                state    <= HOLD;
                cal_fail <= 1'b1;
                cause    <= CAUSE_NO_EDGE;
              end else begin
                phase <= 2'd0;
                timer <= SETTLE_CYCLES;
                if (mask[0]) begin
                  coarse <= search_end[7] ? 7'd127 : search_end[6:0];
                  state  <= CORRECT;
                end else begin
                  coarse <= ((error > 0) ? coarse : coarse & ~mask) | (mask >> 1);
                  mask   <= mask >> 1;
                end
              end
            end

          // One correction from the longer window
          CORRECT:
            if (phase == 2'd0) begin
              if (timer == 10'd0) begin
                window_start <= 1'b1;
                phase        <= 2'd1;
              end else begin
                timer <= timer - 10'd1;
              end
            end else if (phase == 2'd1) begin
              if (window_done) begin
                if (no_edge) begin
                  state    <= HOLD;
                  cal_fail <= 1'b1;
                  cause    <= CAUSE_NO_EDGE;
                end else if (count_off) begin
                  state    <= HOLD;
                  cal_fail <= 1'b1;
                  cause    <= CAUSE_COUNT;
                end else begin
                  move_up       <= error > 0;
                  div_numerator <= {error_size[8:0], 5'b0};
                  div_remainder <= '0;
                  div_quotient  <= '0;
                  div_steps     <= 4'd14;
                  phase         <= 2'd2;
                end
              end
            end else if (div_steps != 4'd0) begin
              div_numerator <= div_numerator << 1;
              if (remainder_shifted >= {1'b0, band_counts}) begin
                div_remainder <= remainder_shifted - {1'b0, band_counts};
                div_quotient  <= {div_quotient[12:0], 1'b1};
              end else begin
                div_remainder <= remainder_shifted;
                div_quotient  <= {div_quotient[12:0], 1'b0};
              end
              div_steps <= div_steps - 4'd1;
            end else begin
              coarse <= move_up ? coarse_up[6:0] : coarse_down[6:0];
              state  <= PULLIN;
              timer  <= PULLIN_CYCLES;
            end

          PULLIN:
            if (timer == 10'd1) begin
              state <= GAIN2;
              timer <= STAGE_CYCLES;
            end else begin
              timer <= timer - 10'd1;
            end

          GAIN2, GAIN4, GAIN6, GAIN8:
            if (clamp_due)
              rescue();
            else if (timer == 10'd1)
              case (state)
                GAIN2: begin
                  state        <= GAIN4;
                  timer        <= STAGE_CYCLES;
                  last_valid   <= 1'b0;
                  window_start <= 1'b1;
                end
                GAIN4: begin
                  state <= GAIN6;
                  timer <= STAGE_CYCLES;
                  check_window();
                end
                GAIN6: end_of_stage_six();
                default: begin
                  state <= TRACK;
                  check_window();
                end
              endcase
            else begin
              timer <= timer - 10'd1;
              if (state != GAIN2)
                check_window();
            end

          // Lock and loss of lock
          TRACK: begin
            check_window();
            if (!ever_locked && clamp_due) begin
              rescue();
            end else if (!locked) begin
              if (span_done && last_valid && last_close && settled) begin
                locked      <= 1'b1;
                lol         <= 1'b0;
                ever_locked <= 1'b1;
              end
            end else if (clamp_count == CLAMP_CYCLES) begin
              lose_lock(LOL_CLAMP);
            end else if (window_done && error_size > 12'd2) begin
              lose_lock(LOL_COUNT);
            end else if (run_over) begin
              lose_lock(LOL_RUN);
            end else if (window_event) begin
              lose_window();
            end
          end

          // Calibration failed: codes held until the loop is disabled
          default: ;

        endcase
      end
    end

  // Accept a window result in acquisition and tracking, and start the next one
  task automatic check_window();
    if (window_done) begin
      window_start <= 1'b1;
      last_valid   <= 1'b1;
      last_close   <= error_size <= 12'd1;
      if (!ever_locked && no_edge) begin
        state    <= HOLD;
        cal_fail <= 1'b1;
        cause    <= CAUSE_NO_EDGE;
      end else if (!ever_locked && count_off) begin
        state    <= HOLD;
        cal_fail <= 1'b1;
        cause    <= CAUSE_COUNT;
      end
    end
  endtask

  // Coarse move of one band toward a clamp, then the schedule again
  task automatic rescue();
    if (rescues == 3'd4 || (at_max && !can_up) || (at_min && !can_down)) begin
      state    <= HOLD;
      cal_fail <= 1'b1;
      cause    <= CAUSE_CLAMP;
    end else begin
      coarse     <= at_max ? coarse + 7'd1 : coarse - 7'd1;
      rescues    <= rescues + 3'd1;
      state      <= GAIN2;
      timer      <= STAGE_CYCLES;
      last_valid <= 1'b0;
    end
  endtask

  // Re-centre test at the end of the 2^-6 stage
  // A re-centre moves the coarse code one band toward the side the fine code leans to and the
  // accumulator by BANDF the other way. A re-centre that left the code further out is undone,
  // and after an undo no further test is made.
  task automatic end_of_stage_six();
    logic undo;
    logic again;
    undo  = recentre_pending && distance > distance_before;
    again = !recentre_stop && recentres != 2'd2 && far
            && ((code[20:14] > 7'd40) ? can_up : can_down);
    recentre_pending <= 1'b0;
    if (undo) begin
      coarse        <= recentre_up ? coarse - 7'd1 : coarse + 7'd1;
      load          <= 1'b1;
      load_value    <= recentre_up ? {2'b0, code} + fine_band : {2'b0, code} - fine_band;
      recentre_stop <= 1'b1;
      state         <= GAIN4;
      timer         <= STAGE_CYCLES;
      last_valid    <= 1'b0;
      window_start  <= 1'b1;
    end else if (again) begin
      recentre_up      <= code[20:14] > 7'd40;
      coarse           <= (code[20:14] > 7'd40) ? coarse + 7'd1 : coarse - 7'd1;
      load             <= 1'b1;
      load_value       <= (code[20:14] > 7'd40) ? {2'b0, code} - fine_band : {2'b0, code} + fine_band;
      recentres        <= recentres + 2'd1;
      recentre_pending <= 1'b1;
      distance_before  <= distance;
      state            <= GAIN4;
      timer            <= STAGE_CYCLES;
      last_valid       <= 1'b0;
      window_start     <= 1'b1;
    end else begin
      state <= GAIN8;
      timer <= LAST_CYCLES;
      check_window();
    end
  endtask

  task automatic lose_lock(input logic [1:0] reason);
    locked     <= 1'b0;
    lol        <= 1'b1;
    lol_cause  <= reason;
    lock_clear <= 1'b1;
    last_valid <= 1'b0;
    if (relock)
      state <= SEARCH;
  endtask

  // The window keeps its own lol, so lol and lol_cause are left as they are.
  task automatic lose_window();
    locked     <= 1'b0;
    lock_clear <= 1'b1;
    last_valid <= 1'b0;
    if (window_relock)
      state <= SEARCH;
  endtask

endmodule
