// Icarus cases of pll_ctrl with a behavioural oscillator: band search, calibration failures,
// relock, and the rules of lock, rescue, phase window and re-centre

`timescale 1ps/1fs

module search_tb;

  localparam real REF_PERIOD = 3200.0;
  localparam real TARGET     = 10.0e9;

  // A case may run this many clk_ctrl cycles after enable, 38 us at the nominal reference.
  localparam int CYCLE_LIMIT = 3000;

  localparam int STATE_SEARCH = 2;
  localparam int STATE_PULLIN = 4;
  localparam int STATE_GAIN2  = 5;
  localparam int STATE_GAIN4  = 6;
  localparam int STATE_TRACK  = 9;
  localparam int STATE_HOLD   = 10;

  localparam int CAUSE_NO_EDGE = 1;
  localparam int CAUSE_COUNT   = 2;
  localparam int CAUSE_CLAMP   = 3;

  logic        clk_ref = 1'b0;
  logic        clk_fb;
  logic        bb;
  logic        win;
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [5:0]  paddr   = '0;
  logic [15:0] pwdata  = '0;
  logic [15:0] prdata;
  logic        pready;
  logic        clk_ctrl;
  logic        locked;
  logic        lol;
  logic [6:0]  coarse;
  logic [79:0] fine;
  logic        pfd_en;
  logic        bias_en;
  logic        vco_en;

  int cases  = 0;
  int failed = 0;

  // WINDOW, BAND and GAIN for a case, written before enable; 0 keeps the reset value
  logic [15:0] window_register = '0;
  logic [15:0] band_register   = '0;
  logic [15:0] gain_register   = '0;

  pll_ctrl dut (.*);

  osc_model model (
    .clk_ref (clk_ref),
    .vco_en  (vco_en),
    .coarse  (coarse),
    .fine    (fine),
    .pfd_en  (pfd_en),
    .clk_fb  (clk_fb),
    .bb      (bb),
    .win     (win)
  );

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  `include "apb.svh"
  `include "watch.svh"

  // Reduction XOR is x when any bit is x or z. Icarus 13's $isunknown can report wide
  // concatenations of known bits as unknown, so it is not used.
  function automatic bit outputs_known();
    return (^{prdata, pready, clk_ctrl, locked, lol, coarse, fine, pfd_en, bias_en, vco_en}) !== 1'bx;
  endfunction

  task automatic report(input string name, input bit passed, input string reason);
    cases++;
    if (!passed)
      failed++;
    $display("CASE %s %s %s", name, passed ? "PASS" : "FAIL", reason);
  endtask

  // Reset, release and enable in auto mode, with relock when asked
  task automatic start_run(input real delay, input logic [15:0] ctrl = 16'h0003);
    model.running = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    model.start_delay = delay;
    model.running     = 1'b1;
    #(REF_PERIOD / 4);
    rst_n = 1'b1;
    wait (pready);
    if (window_register != 16'h0000)
      apb_write(6'h04, window_register);
    if (band_register != 16'h0000)
      apb_write(6'h05, band_register);
    if (gain_register != 16'h0000)
      apb_write(6'h03, gain_register);
    apb_write(6'h00, ctrl);
  endtask

  // Run until the state is reached or calibration fails, counting clk_ctrl cycles
  task automatic run_until(input int state, output int cycles, output bit known);
    cycles = 0;
    known  = 1'b1;
    while (int'(dut.state) != state && !dut.cal_fail && cycles < CYCLE_LIMIT) begin
      @(negedge clk_ctrl);
      cycles++;
      if (!outputs_known())
        known = 1'b0;
    end
  endtask

  // Band-search sweep over target and count phase
  // The target falls at fractional coarse positions spread by an irrational step, and each
  // target is searched at every start phase of clk_fb. The residual is the frequency left at
  // fine code 40 when the pull-in begins.
  task automatic sweep(input string name, input real band, input int targets, input int phases);
    real worst;
    real worst_position;
    real position;
    real residual;
    int  cycles;
    int  longest;
    int  misses;
    bit  known;
    bit  all_known;
    string reason;
    worst     = 0.0;
    misses    = 0;
    longest   = 0;
    all_known = 1'b1;
    model.band       = band;
    model.clock_mode = model.CLOCK_RUNNING;
    model.bb_mode    = model.BB_PHASE;
    model.fine_step  = 1.25e6;
    model.carry_code = -1;
    for (int t = 0; t < targets; t++) begin
      position  = 6.0 + 115.0 * ((t * 0.6180339887) - $floor(t * 0.6180339887));
      model.top = TARGET + band * position;
      for (int p = 0; p < phases; p++) begin
        start_run(REF_PERIOD * p / phases);
        run_until(STATE_PULLIN, cycles, known);
        all_known = all_known && known;
        if (cycles > longest)
          longest = cycles;
        residual = model.frequency_at(int'(coarse), 40) - TARGET;
        if (dut.cal_fail || int'(dut.state) != STATE_PULLIN)
          misses++;
        else if ($abs(residual) > 26.0e6)
          misses++;
        if ($abs(residual) > $abs(worst)) begin
          worst          = residual;
          worst_position = position;
        end
      end
    end
    reason = $sformatf("worst residual %.1f MHz at target position %.3f bands, %0d of %0d runs outside 26 MHz or failed, longest search %0d cycles",
                       worst / 1e6, worst_position, misses, targets * phases, longest);
    if (!all_known)
      reason = {reason, ", unknown output"};
    report(name, misses == 0 && all_known, reason);
  endtask

  // Calibration that must fail with a given cause within 20 us of the reset release
  task automatic expect_failure(input string name, input int expected_cause);
    int  cycles;
    bit  known;
    real elapsed;
    int  cause;
    time released;
    string reason;
    start_run(0.0);
    released = $time;
    run_until(-1, cycles, known);
    elapsed = ($time - released) / 1.0e6;
    cause   = int'(dut.cause);
    repeat (8) @(negedge clk_ctrl);
    known = known && outputs_known();
    reason = $sformatf("cal_fail %0d with cause %0d (expected %0d) after %.2f us, state %0d",
                       dut.cal_fail, cause, expected_cause, elapsed, dut.state);
    if (!known)
      reason = {reason, ", unknown output"};
    report(name, dut.cal_fail && cause == expected_cause && elapsed <= 20.0 && known
                 && int'(dut.state) == STATE_HOLD && !pfd_en, reason);
  endtask

  // Tracking and lock

  task automatic nominal_model();
    model.top         = TARGET + model.band * 63.37;
    model.win_mode    = model.WIN_PHASE;
    model.bb_mode     = model.BB_PHASE;
    model.offset      = 0.0;
    model.start_delay = 0.0;
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!locked && !dut.cal_fail && cycles < limit) begin
      @(negedge clk_ctrl);
      cycles++;
    end
  endtask

  task automatic wait_state(input int state, input int limit, output bit reached);
    for (int i = 0; i < limit && int'(dut.state) != state && !dut.cal_fail; i++)
      @(negedge clk_ctrl);
    reached = int'(dut.state) == state;
  endtask

  // Relock at every phase of the tracking window
  // A sign run forced from a chosen cycle of the window raises lol after 513 decisions, and the
  // search starts again. Stepping that cycle over one window period moves the end of the old
  // window across the start of the search's first window. The first search count must be the
  // model's own at code 64, and every run must lock again.
  int dropped_counts = 0;

  always @(negedge clk_ctrl)
    if (dut.counter.finished && dut.counter.start && int'(dut.state) == STATE_SEARCH)
      dropped_counts++;

  task automatic relock_sweep(input string name, input real band, input real position);
    int  cycles;
    int  period;
    int  stale;
    int  failed_relocks;
    int  count;
    int  lowest;
    int  highest;
    int  expected;
    bit  reached;
    time started;
    string reason;
    model.band = band;
    nominal_model();
    model.top = TARGET + band * position;
    expected  = $rtoi(128.0 * model.frequency_at(64, 40) / TARGET + 0.5);
    started   = $time;
    start_run(0.0, 16'h0007);
    wait_lock(4000, cycles);
    if (!locked) begin
      report(name, 1'b0, $sformatf("no first lock, cal_fail %0d with cause %0d", dut.cal_fail, dut.cause));
      return;
    end

    // window period in tracking
    while (!dut.window_start) @(negedge clk_ctrl);
    @(negedge clk_ctrl);
    period = 1;
    while (!dut.window_start) begin
      @(negedge clk_ctrl);
      period++;
    end

    stale          = 0;
    failed_relocks = 0;
    lowest         = 4095;
    highest        = 0;
    dropped_counts = 0;
    for (int p = 0; p < period; p++) begin
      while (!(dut.window_start && int'(dut.state) == STATE_TRACK)) @(negedge clk_ctrl);
      repeat (p) @(negedge clk_ctrl);
      model.bb_mode = model.BB_LOW;
      repeat (2) @(negedge clk_ctrl);
      model.bb_mode = model.BB_HIGH;
      wait_state(STATE_SEARCH, 400, reached);
      model.bb_mode = model.BB_PHASE;
      while (reached && !(dut.window_done && dut.sequencer.phase == 2'd1)) @(negedge clk_ctrl);
      count = reached ? int'(dut.window_count) : -1;
      if (count < lowest)
        lowest = count;
      if (count > highest)
        highest = count;
      if (count < expected - 1 || count > expected + 1)
        stale++;
      wait_lock(4000, cycles);
      if (!locked || dut.cal_fail) begin
        failed_relocks++;
        start_run(0.0, 16'h0007);
        wait_lock(4000, cycles);
      end
    end
    reason = $sformatf("%0d relock phases over a %0d-cycle window period: first search count %0d to %0d against %0d, %0d not the search's own, %0d ended without lock, %0d counts dropped at a window start, %.0f us simulated",
                       period, period, lowest, highest, expected, stale, failed_relocks,
                       dropped_counts, ($time - started) / 1.0e6);
    report(name, period >= 128 && stale == 0 && failed_relocks == 0 && dropped_counts > 0, reason);
  endtask

  // Target past the top of the fine range after lock
  // The code runs onto its upper clamp and stays there. lol must rise and hold, and lock must
  // not be declared again. The window is held high, so only the three rules act.
  task automatic past_fine_range(input string name, input real offset);
    int  cycles;
    int  first_lol;
    string reason;
    nominal_model();
    model.win_mode = model.WIN_HIGH;
    start_run(0.0);
    wait_lock(4000, cycles);
    if (!locked) begin
      report(name, 1'b0, "no first lock");
      return;
    end
    clear_watch();
    model.top = model.top + offset;
    first_lol = -1;
    for (int i = 0; i < 6000; i++) begin
      @(negedge clk_ctrl);
      if (lol && first_lol < 0)
        first_lol = i;
    end
    reason = $sformatf("lol after %0d cycles with cause %0d, %0d lock declarations after the move, lol %0d and locked %0d at the end, code %.2f",
                       first_lol, dut.lol_cause, lock_rises, lol, locked, code_steps());
    report(name, first_lol >= 0 && lock_rises == 0 && lol && !locked && dut.at_max && !dut.cal_fail, reason);
  endtask

  // Frequency step in lock
  // lol must rise on the sign run within 5 us, and no lock may be declared with a run of 128 or
  // more or with the code on a clamp.
  task automatic frequency_step(input string name, input real step);
    int  cycles;
    int  first_lol;
    int  lol_cause;
    string reason;
    nominal_model();
    start_run(0.0);
    wait_lock(4000, cycles);
    if (!locked) begin
      report(name, 1'b0, "no first lock");
      return;
    end
    clear_watch();
    model.top = model.top + step;
    first_lol = -1;
    lol_cause = 0;
    for (int i = 0; i < 3000; i++) begin
      @(negedge clk_ctrl);
      if (lol && first_lol < 0) begin
        first_lol = i;
        lol_cause = int'(dut.lol_cause);
      end
    end
    reason = $sformatf("lol after %0d cycles with cause %0d, %0d lock declarations after the step, %0d of them with a run of 128 or more or on a clamp, longest run at a declaration %0d",
                       first_lol, lol_cause, lock_rises, dirty_locks, longest_at_lock);
    report(name, first_lol >= 0 && first_lol <= 391 && lol_cause == 3 && dirty_locks == 0 && !dut.cal_fail,
           reason);
  endtask

  // More than four rescues
  // The coarse bank stops responding when the pull-in begins, with the target beyond the fine
  // reach, so every rescue moves the code in vain. Each of the first four clamps must move the
  // code one band after 32 cycles on the clamp, and the fifth must set cal_fail with cause 3.
  task automatic rescue_limit(input string name, input real offset);
    int  cycles;
    int  stuck;
    int  moves;
    int  single;
    int  shortest;
    int  since;
    int  last;
    bit  known;
    string reason;
    nominal_model();
    start_run(0.0);
    run_until(STATE_PULLIN, cycles, known);
    stuck = int'(coarse);
    model.coarse_stuck = stuck;
    model.top = model.top + offset;
    moves    = 0;
    single   = 0;
    shortest = CYCLE_LIMIT;
    since    = 0;
    last     = stuck;
    for (int i = 0; i < CYCLE_LIMIT && !dut.cal_fail; i++) begin
      @(negedge clk_ctrl);
      since++;
      if (int'(coarse) != last) begin
        moves++;
        if (int'(coarse) == last + 1)
          single++;
        if (since < shortest)
          shortest = since;
        since = 0;
        last  = int'(coarse);
      end
    end
    if (since < shortest)
      shortest = since;
    reason = $sformatf("cal_fail %0d with cause %0d after %0d rescues, %0d coarse moves of which %0d of one band, shortest gap %0d cycles, coarse %0d from %0d",
                       dut.cal_fail, dut.cause, dut.sequencer.rescues, moves, single, shortest, coarse, stuck);
    report(name, dut.cal_fail && dut.cause == CAUSE_CLAMP && moves == 4 && single == 4 && shortest >= 32
                 && int'(dut.state) == STATE_HOLD, reason);
    model.coarse_stuck = -1;
  endtask

  // Ramp of the accumulator in tracking
  // GAIN's tracking shift is 7 and the decisions follow a 16-long pattern with short runs, so the
  // code ramps steadily with the count still exact. Lock needs the code within one step for 64
  // cycles: a ramp of 1.5 steps in 64 cycles must never qualify, one of 0.75 steps must.
  task automatic span_ramp(input string name, input int ones, input bit expect_lock);
    int  cycles;
    real start_code;
    real travel;
    bit  reached;
    string reason;
    nominal_model();
    gain_register = 16'h0027;
    start_run(0.0);
    gain_register = '0;
    wait_state(STATE_TRACK, 4000, reached);
    model.bb_pattern = 16'((32'd1 << ones) - 1);
    model.bb_mode    = model.BB_PATTERN;
    start_code = code_steps();
    wait_lock(400, cycles);
    travel = (code_steps() - start_code) * 64.0 / cycles;
    reason = $sformatf("%0d of 16 decisions high: locked %0d after %0d cycles in tracking, ramp %.2f steps in 64 cycles",
                       ones, locked, cycles, travel);
    report(name, reached && !dut.cal_fail && locked == expect_lock, reason);
    model.bb_mode = model.BB_PHASE;
  endtask

  // clk_fb stopping 8 cycles after the given state has begun
  // The target is moved to fine code 40 at the corrected coarse code when the pull-in begins, so
  // no re-centre starts a fresh window. The window that spans the stop has counted edges, but it
  // ends with clk_fb still, so the cause must be 1 and not 2.
  task automatic clock_dies(input string name, input int state);
    int  cycles;
    int  restarts;
    bit  reached;
    bit  known;
    time stopped;
    string reason;
    nominal_model();
    start_run(0.0);
    run_until(STATE_PULLIN, cycles, known);
    model.top = TARGET + model.band * int'(coarse);
    wait_state(state, 4000, reached);
    repeat (8) @(negedge clk_ctrl);
    model.clock_mode = model.CLOCK_STUCK;
    stopped  = $time;
    restarts = 0;
    for (int i = 0; i < CYCLE_LIMIT && !dut.cal_fail; i++) begin
      if (dut.window_start)
        restarts++;
      @(negedge clk_ctrl);
    end
    reason = $sformatf("cal_fail %0d with cause %0d %.2f us after clk_fb stopped in state %0d, %0d windows started since, state %0d",
                       dut.cal_fail, dut.cause, ($time - stopped) / 1.0e6, state, restarts, dut.state);
    report(name, reached && restarts == 0 && dut.cal_fail && dut.cause == CAUSE_NO_EDGE
                 && int'(dut.state) == STATE_HOLD && ($time - stopped) < 5.0e6, reason);
  endtask

  // Window event with all four readings low
  // win is held low for exactly the four reference cycles that make up one clk_ctrl cycle's
  // readings, so the event sees 0000 and neither neighbour sees a low.
  int  window_events = 0;
  logic [3:0] event_readings = 4'hF;

  always @(negedge clk_ctrl)
    if (dut.window_event) begin
      window_events++;
      event_readings = dut.win_pack;
    end

  task automatic window_all_low(input string name);
    int  cycles;
    bit  armed;
    string reason;
    nominal_model();
    start_run(0.0);
    wait_lock(4000, cycles);
    for (int i = 0; i < 300 && !dut.window_armed; i++)
      @(negedge clk_ctrl);
    armed = dut.window_armed;

    // The pack taken on the clk_ref edge after ref_phase reads 3 holds the next four readings.
    window_events = 0;
    do @(negedge clk_ref); while (dut.ref_phase != 2'd3);
    model.win_mode = model.WIN_LOW;
    repeat (4) @(negedge clk_ref);
    model.win_mode = model.WIN_PHASE;
    repeat (8) @(negedge clk_ctrl);
    reason = $sformatf("armed %0d, %0d window events, readings %b, lol %0d, window lol %0d, locked %0d",
                       armed, window_events, event_readings, lol, dut.window_lol, locked);
    report(name, armed && window_events == 1 && event_readings == 4'b0000 && lol && dut.window_lol
                 && !locked, reason);
  endtask

  // pfd_en moves only on falling edges of clk_ref, in auto and in manual mode
  bit  pfd_watch   = 1'b0;
  int  pfd_changes = 0;
  int  pfd_off     = 0;
  real last_fall   = 0.0;

  always @(negedge clk_ref)
    last_fall = $realtime;

  always @(pfd_en)
    if (pfd_watch && dut.ctrl_rst_n) begin
      pfd_changes++;
      if ($realtime != last_fall || clk_ref)
        pfd_off++;
    end

  task automatic pfd_edge(input string name);
    int  cycles;
    bit  known;
    string reason;
    nominal_model();
    start_run(0.0);
    pfd_changes = 0;
    pfd_off     = 0;
    pfd_watch   = 1'b1;
    run_until(STATE_PULLIN, cycles, known);
    repeat (8) @(negedge clk_ctrl);
    apb_write(6'h00, 16'h0000);
    repeat (8) @(negedge clk_ctrl);
    apb_write(6'h00, 16'h0008);
    repeat (8) @(negedge clk_ctrl);
    apb_write(6'h00, 16'h0000);
    repeat (8) @(negedge clk_ctrl);
    pfd_watch = 1'b0;
    reason = $sformatf("%0d changes of pfd_en, %0d of them away from a falling edge of clk_ref",
                       pfd_changes, pfd_off);
    report(name, pfd_changes == 4 && pfd_off == 0, reason);
  endtask

  // Clamp rescue in tracking before the first lock
  // On entry to tracking the accumulator is loaded at its upper clamp through FINE and the
  // decisions are held high. The rescue must move the coarse code one band up from tracking and
  // restart the schedule, and the loop must then lock.
  task automatic track_rescue(input string name);
    int  cycles;
    int  entry;
    bit  reached;
    bit  rescued;
    string reason;
    nominal_model();
    start_run(0.0);
    wait_state(STATE_TRACK, 4000, reached);
    entry = int'(coarse);
    model.bb_mode = model.BB_HIGH;
    apb_write(6'h02, 16'h4FC0);
    while (int'(dut.state) == STATE_TRACK && !locked && !dut.cal_fail) @(negedge clk_ctrl);
    rescued = int'(dut.state) == STATE_GAIN2 && int'(coarse) == entry + 1 && dut.sequencer.rescues == 3'd1;
    model.bb_mode = model.BB_PHASE;
    wait_lock(4000, cycles);
    reason = $sformatf("reached tracking %0d, then state %0d with coarse %0d from %0d and %0d rescues, locked %0d %0d cycles later",
                       reached, rescued ? STATE_GAIN2 : int'(dut.state), coarse, entry,
                       dut.sequencer.rescues, locked, cycles);
    report(name, reached && rescued && locked && !dut.cal_fail, reason);
  endtask

  // Re-centring from a planted residual
  // When the pull-in begins, the target is moved so that the fine code must settle at needed at
  // the coarse code the correction chose. A carry of carry_extra is planted two codes slower.
  // The case gives the re-centres that must stay made and the undos that must act, and every
  // move must keep the frequency within its bound.
  task automatic recentre(input string name, input real needed, input real carry_extra,
                          input real fine_step, input int expect_made, input int expect_undone);
    int  cycles;
    int  start;
    int  made;
    int  undone;
    int  last_move;
    int  state_before;
    int  coarse_before;
    bit  known;
    string reason;
    nominal_model();
    model.fine_step = fine_step;
    start_run(0.0);
    run_until(STATE_PULLIN, cycles, known);
    start     = int'(coarse);
    model.top = TARGET + model.band * start + fine_step * (needed - 40.0);
    if (carry_extra > 0.0) begin
      model.carry_code  = start + 2;
      model.carry_extra = carry_extra;
    end
    clear_watch();
    made          = 0;
    undone        = 0;
    last_move     = 0;
    state_before  = int'(dut.state);
    coarse_before = start;
    for (int i = 0; i < 4000 && !locked && !dut.cal_fail; i++) begin
      @(negedge clk_ctrl);
      if (state_before == 7 && int'(dut.state) == 6 && int'(coarse) != coarse_before) begin
        if (last_move != 0 && int'(coarse) - coarse_before == -last_move) begin
          undone++;
          made--;
        end else begin
          made++;
        end
        last_move = int'(coarse) - coarse_before;
      end
      state_before  = int'(dut.state);
      coarse_before = int'(coarse);
    end
    repeat (4) @(negedge clk_ctrl);
    reason = $sformatf("coarse %0d to %0d, %0d re-centres kept (expected %0d), %0d undone (expected %0d), fine code %.2f at lock, %0d moves with %0d over their bound by up to %.2f MHz, locked %0d",
                       start, coarse, made, expect_made, undone, expect_undone, code_steps(),
                       recentre_moves, recentre_over, recentre_excess / 1e6, locked);
    report(name, locked && !dut.cal_fail && made == expect_made && undone == expect_undone
                 && recentre_over == 0 && recentre_moves > 0, reason);
    model.carry_code  = -1;
    model.carry_extra = 0.0;
  endtask

  // Case list
  initial begin
    string file;
    string line;
    string name;
    string kind;
    int    handle;
    int    fields;
    real   first;
    real   second;
    real   third;
    int    made;
    int    undone;

    if (!$value$plusargs("cases=%s", file)) begin
      $display("ERROR no case list given (+cases=FILE)");
      $finish;
    end
    handle = $fopen(file, "r");
    if (handle == 0) begin
      $display("ERROR cannot read %s", file);
      $finish;
    end

    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0)
        break;
      first  = 0.0;
      second = 0.0;
      third  = 0.0;
      made   = 0;
      undone = 0;
      window_register = '0;
      band_register   = '0;
      gain_register   = '0;
      fields = $sscanf(line, "%s %s %f %f %f %h %h %d %d", name, kind, first, second, third,
                       window_register, band_register, made, undone);
      if (fields < 2 || name.substr(0, 0) == "#")
        continue;

      model.top         = 11.3e9;
      model.band        = 18.0e6;
      model.fine_step   = 1.25e6;
      model.carry_code  = -1;
      model.target      = TARGET;
      model.clock_mode  = model.CLOCK_RUNNING;
      model.bb_mode     = model.BB_PHASE;
      model.win_mode    = model.WIN_PHASE;

      // Icarus 13 cannot take a string as a case expression, so the kinds are compared in turn.
      if (kind == "sweep") begin
        sweep(name, first * 1e6, int'(second), int'(third));
      end else if (kind == "stuck_low") begin
        model.clock_mode = model.CLOCK_STUCK;
        expect_failure(name, CAUSE_NO_EDGE);
      end else if (kind == "fixed") begin
        model.clock_mode = model.CLOCK_FIXED;
        model.fixed_hz   = first * 1e6;
        expect_failure(name, CAUSE_COUNT);
      end else if (kind == "above_top") begin
        // The top band at fine code 40 lies the given amount below the target.
        model.top = TARGET - first * 1e6;
        expect_failure(name, int'(second));
      end else if (kind == "below_bottom") begin
        // The bottom band at fine code 40 lies the given amount above the target.
        model.top = TARGET + first * 1e6 + model.band * 127;
        expect_failure(name, int'(second));
      end else if (kind == "relock") begin
        relock_sweep(name, first * 1e6, second);
      end else if (kind == "fine_top") begin
        past_fine_range(name, first * 1e6);
      end else if (kind == "step") begin
        frequency_step(name, first * 1e6);
      end else if (kind == "rescues") begin
        rescue_limit(name, first * 1e6);
      end else if (kind == "ramp") begin
        span_ramp(name, int'(first), second != 0.0);
      end else if (kind == "dies") begin
        clock_dies(name, int'(first));
      end else if (kind == "window_all_low") begin
        window_all_low(name);
      end else if (kind == "pfd_edge") begin
        pfd_edge(name);
      end else if (kind == "track_rescue") begin
        track_rescue(name);
      end else if (kind == "recentre") begin
        recentre(name, first, second * 1e6, third * 1e6, made, undone);
      end else begin
        report(name, 1'b0, $sformatf("unknown case kind %s", kind));
      end
    end
    $fclose(handle);

    $display("SUMMARY %0d cases %0d failed", cases, failed);
    $finish;
  end

endmodule
