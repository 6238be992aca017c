// Self-checking testbench of the pll_ctrl sequencer and detectors with a behavioural oscillator

`timescale 1ps/1fs

module pll_sequence_tb;

  localparam real REF_PERIOD = 3200.0;
  localparam real TARGET     = 10.0e9;
  localparam int  ONE_STEP   = 16384;

  localparam int IDLE    = 0;
  localparam int POWER   = 1;
  localparam int SEARCH  = 2;
  localparam int CORRECT = 3;
  localparam int PULLIN  = 4;
  localparam int GAIN2   = 5;
  localparam int GAIN4   = 6;
  localparam int GAIN6   = 7;
  localparam int GAIN8   = 8;
  localparam int TRACK   = 9;
  localparam int HOLD    = 10;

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

  int checks = 0;
  int errors = 0;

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

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      errors++;
      $display("FAIL: %s (at %.3f us)", message, $realtime / 1e6);
    end
  endtask

  function automatic bit outputs_known();
    return (^{prdata, pready, clk_ctrl, locked, lol, coarse, fine, pfd_en, bias_en, vco_en}) !== 1'bx;
  endfunction

  function automatic real accumulator();
    return real'(dut.fine_code) / ONE_STEP;
  endfunction

  // Frequency at the accumulator's mean code
  function automatic real frequency_error();
    return model.frequency_at(int'(coarse), 40) - model.fine_step * (accumulator() - 40.0) - TARGET;
  endfunction

  // Monitor
  // Each state's last visit is timed in clk_ctrl cycles, the shifts used in it are collected,
  // and the search is watched for pfd_en and for a fine code other than 40 while a window counts.
  int  cycle = 0;
  int  entered [16];
  int  lasted [16];
  int  previous = IDLE;
  int  shifts [16];
  bit  search_clean = 1'b1;
  bit  known = 1'b1;
  real search_start;
  real vco_rise;
  int  handoff_expected = -1;
  int  handoff_seen = -1;

  always @(posedge vco_en)
    vco_rise = $realtime;

  bit trace = 1'b0;

  initial trace = $test$plusargs("trace");

  function automatic int distance_from_centre();
    int code;
    code = int'(dut.fine_code[20:14]);
    return (code > 40) ? code - 40 : 40 - code;
  endfunction

  always @(negedge clk_ctrl) begin
    cycle++;
    if (trace && int'(dut.state) != previous)
      $display("trace %.3f us: state %0d -> %0d, coarse %0d, fine %.3f", $realtime / 1e6, previous,
               dut.state, coarse, accumulator());
    if (int'(dut.state) != previous) begin
      lasted[previous] = cycle - entered[previous];
      entered[dut.state] = cycle;
      shifts[dut.state] = 0;
      if (dut.state == SEARCH)
        search_start = $realtime;
      if (dut.state == CORRECT)
        handoff_seen = int'(coarse);
      previous = dut.state;
    end

    // The search's last window, with the code it keeps; the correction counts two codes slower.
    if (dut.state == SEARCH && dut.sequencer.window_done && dut.sequencer.mask == 7'd1)
      handoff_expected = (((dut.sequencer.error > 0) ? int'(coarse) : int'(coarse) & ~1) + 2 > 127)
                         ? 127 : ((dut.sequencer.error > 0) ? int'(coarse) : int'(coarse) & ~1) + 2;
    shifts[dut.state] |= 1 << dut.shift;
    if ((dut.state == SEARCH || dut.state == CORRECT) && dut.sequencer.phase == 2'd1
        && (pfd_en || $countones(fine) != 40))
      search_clean = 1'b0;
    if (rst_n && !outputs_known())
      known = 1'b0;
  end

  // Model set-up: band and fine step in Hz, target position in bands below the top
  task automatic set_model(input real band, input real fine_step, input real position);
    model.band        = band;
    model.fine_step   = fine_step;
    model.top         = TARGET + band * position;
    model.target      = TARGET;
    model.carry_code  = -1;
    model.carry_extra = 0.0;
    model.clock_mode  = model.CLOCK_RUNNING;
    model.bb_mode     = model.BB_PHASE;
    model.win_mode    = model.WIN_PHASE;
    model.offset      = 0.0;
    model.start_delay = 0.0;
  endtask

  task automatic power_up(input logic [15:0] ctrl);
    model.running = 1'b0;
    rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    model.running = 1'b1;
    #(REF_PERIOD / 4);
    rst_n = 1'b1;
    wait (pready);
    if (ctrl != 16'h0000)
      apb_write(6'h00, ctrl);
  endtask

  // Wait for lock, a calibration failure or the cycle limit
  task automatic wait_lock(input int limit, output real lock_us);
    real released;
    int  cycles;
    released = $realtime;
    cycles   = 0;
    while (!locked && !dut.cal_fail && cycles < limit) begin
      @(negedge clk_ctrl);
      cycles++;
    end
    lock_us = ($realtime - released) / 1e6;
  endtask

  task automatic wait_cycles_until_lol(input int limit, output int cycles);
    cycles = 0;
    while (!lol && cycles < limit) begin
      @(negedge clk_ctrl);
      cycles++;
    end
  endtask

  task automatic expect_status(input string name, input int state, input bit is_locked,
                               input bit is_lol, input int lol_cause);
    logic [15:0] data;
    apb_read(6'h08, data);
    check(data[3:0] == state && data[4] == is_locked && data[5] == is_lol && data[6] == 1'b0
          && data[12:11] == lol_cause,
          $sformatf("%s: STATUS 0x%04h, expected state %0d, locked %0d, lol %0d, lol cause %0d",
                    name, data, state, is_locked, is_lol, lol_cause));
  endtask

  // Lock from power-up at a nominal target
  task automatic nominal_lock();
    real         lock_us;
    logic [15:0] data;
    set_model(18.0e6, 1.25e6, 63.37);
    power_up(16'h0003);
    wait_lock(4000, lock_us);
    $display("nominal lock after %.2f us at coarse %0d, fine %.3f, search %0d and correction %0d cycles",
             lock_us, coarse, accumulator(), lasted[SEARCH], lasted[CORRECT]);
    check(locked, "nominal: locked");
    check(lock_us < 10.0, $sformatf("nominal: lock after %.2f us, within 10 us", lock_us));
    check(search_start - vco_rise >= 1.2e6,
          $sformatf("nominal: search starts %.3f us after vco_en", (search_start - vco_rise) / 1e6));
    check(search_clean, "nominal: pfd_en low and fine code 40 while the search counts");
    check(handoff_expected > 0 && handoff_seen == handoff_expected,
          $sformatf("nominal: correction window at coarse %0d, expected %0d, two codes slower than the search's end",
                    handoff_seen, handoff_expected));
    check(lasted[PULLIN] == 16 && lasted[GAIN2] == 32 && lasted[GAIN4] == 32 && lasted[GAIN6] == 32
          && lasted[GAIN8] == 16,
          $sformatf("nominal: stages last %0d, %0d, %0d, %0d, %0d cycles, expected 16, 32, 32, 32, 16",
                    lasted[PULLIN], lasted[GAIN2], lasted[GAIN4], lasted[GAIN6], lasted[GAIN8]));
    check(shifts[PULLIN] == 1 << 2 && shifts[GAIN2] == 1 << 2 && shifts[GAIN4] == 1 << 4
          && shifts[GAIN6] == 1 << 6 && shifts[GAIN8] == 1 << 8,
          "nominal: schedule shifts 2, 4, 6 and 8");
    repeat (4) @(negedge clk_ctrl);
    check(dut.shift == 4'd12, $sformatf("nominal: tracking shift %0d, expected 12", dut.shift));
    check($abs(frequency_error()) < 1.25e6,
          $sformatf("nominal: frequency error %.2f MHz at lock", frequency_error() / 1e6));
    expect_status("nominal", TRACK, 1'b1, 1'b0, 0);
    apb_read(6'h09, data);
    check(data[14:8] == coarse && data[6:0] == dut.fine_code[20:14],
          $sformatf("nominal: CODES 0x%04h", data));
    repeat (140) @(negedge clk_ctrl);
    apb_read(6'h0A, data);
    check(data >= 16'd511 && data <= 16'd513, $sformatf("nominal: COUNT %0d, expected 512 within 1", data));
    check(known, "nominal: outputs known");
  endtask

  // Re-centre across a coarse carry
  // The band at the carry is 1.5 codes wide, so a jump across it misses BANDF by about 7 steps.
  // Targets are spread over the codes around the carry. Every run must lock, every move must keep
  // the frequency within its bound, and a re-centre must leave the code no further from 40 than
  // it found it, or be undone, which puts the coarse code back. The code is read at the end of a
  // 2^-6 stage, where the loop's limit cycle still moves it by most of a step, so a run whose
  // re-centre was undone can settle one integer code further out than that reading. Each BANDF
  // comes with the fine step it stands for (12 with 1.5 MHz, 18 with 1.0 MHz), so that half the
  // wide band lies beyond the re-centre threshold and the nearest band can still call for a
  // re-centre.
  task automatic recentre_carry(input string name, input int carry_code, input logic [15:0] band_register,
                                input real fine_step);
    int  first_distance;
    int  final_distance;
    int  made;
    int  undone;
    int  worse;
    int  not_back;
    int  unlocked;
    int  last_move;
    int  coarse_before;
    int  coarse_undone;
    int  state_before;
    bit  undo_seen;
    made     = 0;
    undone   = 0;
    worse    = 0;
    not_back = 0;
    unlocked = 0;
    clear_watch();
    for (int k = 0; k < 12; k++) begin
      set_model(18.0e6, fine_step, carry_code - 1.5 + k * 0.25);
      model.carry_code  = carry_code;
      model.carry_extra = 9.0e6;
      power_up(16'h0000);
      apb_write(6'h05, band_register);
      apb_write(6'h00, 16'h0003);
      first_distance = -1;
      last_move      = 0;
      undo_seen      = 1'b0;
      coarse_undone  = -1;
      state_before   = int'(dut.state);
      coarse_before  = int'(coarse);
      for (int i = 0; i < 4000 && !locked && !dut.cal_fail; i++) begin
        @(negedge clk_ctrl);
        if (first_distance < 0 && dut.recentres != 2'd0)
          first_distance = dut.sequencer.distance_before;
        if (state_before == GAIN6 && int'(dut.state) == GAIN4 && int'(coarse) != coarse_before) begin
          if (last_move != 0 && int'(coarse) - coarse_before == -last_move) begin
            undo_seen     = 1'b1;
            coarse_undone = int'(coarse);
          end
          last_move = int'(coarse) - coarse_before;
        end
        state_before  = int'(dut.state);
        coarse_before = int'(coarse);
      end
      final_distance = distance_from_centre();
      if (!locked)
        unlocked++;
      if (first_distance >= 0) begin
        made++;
        if (undo_seen) begin
          undone++;
          if (int'(coarse) != coarse_undone)
            not_back++;
        end else if (final_distance > first_distance) begin
          worse++;
        end
      end
    end
    $display("%s: %0d re-centres in 12 runs, %0d undone, %0d left further out, %0d not locked, %0d moves with %0d over their bound",
             name, made, undone, worse, unlocked, recentre_moves, recentre_over);
    check(unlocked == 0, $sformatf("%s: %0d runs not locked", name, unlocked));
    check(made > 0, $sformatf("%s: no re-centre made", name));
    check(worse == 0, $sformatf("%s: %0d re-centres left the code further out", name, worse));
    check(not_back == 0, $sformatf("%s: %0d undos left the coarse code elsewhere", name, not_back));
    check(recentre_over == 0, $sformatf("%s: %0d moves changed the frequency beyond their bound, by up to %.2f MHz",
                                        name, recentre_over, recentre_excess / 1e6));
  endtask

  // No re-centre past the ends of the coarse range
  // The end band is 16 MHz short of the target, so the fine code settles about 13 steps out
  // on the side that would need a code beyond the range.
  task automatic range_end(input string name, input real position);
    real lock_us;
    set_model(18.0e6, 1.25e6, position);
    power_up(16'h0003);
    wait_lock(4000, lock_us);
    check(locked && dut.recentres == 2'd0 && distance_from_centre() >= 10,
          $sformatf("%s: locked %0d at coarse %0d, fine %.2f, %0d re-centres", name, locked, coarse,
                    accumulator(), dut.recentres));
  endtask

  // Clamp rescue
  // A band step of 7.9 counts in BAND makes the correction move little or nothing, so the
  // search's own error of up to about 80 MHz is left beyond the fine reach. The correction
  // window is set to the search's 128 cycles, which removes the hand-off's two codes.
  task automatic clamp_rescue();
    real lock_us;
    int  rescued;
    int  unlocked;
    rescued  = 0;
    unlocked = 0;
    for (int k = 0; k < 8; k++) begin
      set_model(18.0e6, 1.25e6, 50.0 + k * 0.37);
      power_up(16'h0000);
      apb_write(6'h04, 16'h0707);
      apb_write(6'h05, 16'h747F);
      apb_write(6'h00, 16'h0003);
      wait_lock(6000, lock_us);
      rescued += int'(dut.sequencer.rescues);
      if (!locked || $abs(frequency_error()) > 1.25e6)
        unlocked++;
    end
    $display("clamp rescue: %0d rescues in 8 runs, %0d not locked on target", rescued, unlocked);
    check(rescued > 0, "clamp rescue: no rescue made");
    check(unlocked == 0, $sformatf("clamp rescue: %0d runs not locked on target", unlocked));
  endtask

  // Lock from the nominal target, then a disturbance
  task automatic lock_then(input logic [15:0] ctrl);
    real lock_us;
    set_model(18.0e6, 1.25e6, 63.37);
    power_up(ctrl);
    wait_lock(4000, lock_us);
    repeat (8) @(negedge clk_ctrl);
  endtask

  // Tracking rule and the sign run
  task automatic sign_run();
    int cycles;
    lock_then(16'h0003);

    // The phase model's own run may already be high, so the forced run starts after two low cycles.
    model.bb_mode = model.BB_LOW;
    repeat (2) @(negedge clk_ctrl);
    model.bb_mode = model.BB_HIGH;
    repeat (30) @(negedge clk_ctrl);
    check(dut.shift == 4'd12, $sformatf("sign run: shift %0d after 120 equal decisions, expected 12", dut.shift));
    repeat (4) @(negedge clk_ctrl);
    check(dut.shift == 4'd8, $sformatf("sign run: shift %0d after 136 equal decisions, expected 8", dut.shift));
    check(dut.status[15], "sign run: STATUS shows the raised gain");
    model.bb_mode = model.BB_LOW;
    repeat (3) @(negedge clk_ctrl);
    check(dut.shift == 4'd12, $sformatf("sign run: shift %0d after the sign changed, expected 12", dut.shift));
    check(!lol, "sign run: no lol at 136 decisions");
    wait_cycles_until_lol(400, cycles);
    check(lol && cycles >= 126 && cycles <= 132,
          $sformatf("sign run: lol after %0d cycles of one sign, expected 129 to 131", cycles + 3));
    expect_status("sign run", TRACK, 1'b0, 1'b1, 3);
    model.bb_mode = model.BB_PHASE;
    wait_cycles_until_lol(1, cycles);
    for (int i = 0; i < 1000 && !locked; i++)
      @(negedge clk_ctrl);
    check(locked && !lol, "sign run: lock qualified again without relock, lol cleared");
  endtask

  // Frequency steps in tracking
  // A 1 MHz step must be tracked without lol, and a 5 MHz step must raise it within 5 us.
  task automatic frequency_steps();
    int cycles;
    lock_then(16'h0003);
    model.top = model.top + 1.0e6;
    wait_cycles_until_lol(1563, cycles);
    check(!lol && locked, $sformatf("1 MHz step: lol %0d, locked %0d over 20 us", lol, locked));
    check($abs(frequency_error()) < 1.25e6,
          $sformatf("1 MHz step: frequency error %.2f MHz after 20 us", frequency_error() / 1e6));
    model.top = model.top + 5.0e6;
    wait_cycles_until_lol(391, cycles);
    check(lol && dut.lol_cause == 2'd3,
          $sformatf("5 MHz step: lol %0d with cause %0d after %.2f us", lol, dut.lol_cause, cycles * 0.0128));
  endtask

  // Count error above 2 with the sampler and the window blind to it
  task automatic count_error();
    int cycles;
    lock_then(16'h0003);
    model.bb_mode  = model.BB_ALTERNATE;
    model.win_mode = model.WIN_HIGH;
    model.top     = model.top + 60.0e6;
    wait_cycles_until_lol(300, cycles);
    check(lol && dut.lol_cause == 2'd2,
          $sformatf("count error: lol %0d with cause %0d after %0d cycles", lol, dut.lol_cause, cycles));
  endtask

  // Clamp lasting 32 cycles in tracking
  task automatic clamp_lol();
    int cycles;
    lock_then(16'h0003);
    model.bb_mode = model.BB_ALTERNATE;
    apb_write(6'h02, 16'h4FC0);
    wait_cycles_until_lol(100, cycles);
    check(lol && dut.lol_cause == 2'd1 && cycles >= 28 && cycles <= 34,
          $sformatf("clamp: lol %0d with cause %0d after %0d cycles", lol, dut.lol_cause, cycles));
  endtask

  // Relock on lol
  task automatic relock();
    int  cycles;
    real lock_us;
    lock_then(16'h0007);
    model.bb_mode = model.BB_HIGH;
    wait_cycles_until_lol(400, cycles);
    check(lol, "relock: lol");
    model.bb_mode = model.BB_PHASE;
    repeat (4) @(negedge clk_ctrl);
    check(dut.state == SEARCH && !pfd_en, $sformatf("relock: state %0d after lol, expected the search", dut.state));
    wait_lock(4000, lock_us);
    check(locked && !lol, $sformatf("relock: locked again after %.2f us", lock_us));
  endtask

  task automatic expect_phase(input string name, input logic [3:0] expected);
    logic [15:0] data;
    apb_read(6'h0B, data);
    check(data == {12'b0, expected},
          $sformatf("%s: PHASE 0x%04h, expected 0x%04h", name, data, {12'b0, expected}));
  endtask

  // Phase window
  // A 1 ns step raises a sticky lol with the window's cause and no restart, and lock is
  // qualified again by the normal rules. The rule arms again 64 clean cycles later.
  task automatic window_step(input real step);
    int cycles;
    bit restarted;
    lock_then(16'h0003);
    expect_phase("window step", 4'b0010);
    model.offset = model.offset + step;
    wait_cycles_until_lol(8, cycles);
    check(lol && !locked, $sformatf("window step: lol %0d, locked %0d %0d cycles after a %.0f ps step",
                                    lol, locked, cycles, step));
    expect_status("window step", TRACK, 1'b0, 1'b1, 0);
    expect_phase("window step", 4'b0001);
    restarted = 1'b0;
    for (int i = 0; i < 1000 && !locked; i++) begin
      @(negedge clk_ctrl);
      restarted |= dut.state != TRACK;
    end
    check(!restarted, "window step: no restart");
    check(locked && lol, "window step: lock qualified again with lol still held");
    repeat (70) @(negedge clk_ctrl);
    expect_phase("window step, later", 4'b0011);
    apb_write(6'h00, 16'h0023);
    repeat (2) @(negedge clk_ctrl);
    check(locked && !lol, "window step: CTRL clear drops lol and keeps lock");
    expect_phase("window step, cleared", 4'b0010);
  endtask

  // With CTRL's window relock the search restarts, and lol is held through it.
  task automatic window_relock();
    int  cycles;
    real lock_us;
    lock_then(16'h0013);
    model.offset = model.offset + 1000.0;
    wait_cycles_until_lol(8, cycles);
    repeat (4) @(negedge clk_ctrl);
    check(lol && dut.state == SEARCH, $sformatf("window relock: lol %0d, state %0d", lol, dut.state));
    wait_lock(4000, lock_us);
    repeat (2) @(negedge clk_ctrl);
    check(locked && lol && dut.window_armed, $sformatf("window relock: locked %0d, lol %0d, armed %0d after %.2f us",
                                                        locked, lol, dut.window_armed, lock_us));
    apb_write(6'h00, 16'h0000);
    repeat (2) @(negedge clk_ctrl);
    check(!lol, "window relock: disable clears lol");
    expect_phase("window relock, disabled", 4'b0000);
  endtask

  // Window faults
  // Each must leave its fault bits set and the rule disarmed, so a step raises no lol.
  task automatic window_fault(input string name, input int mode, input logic [3:0] expected);
    real lock_us;
    int  cycles;
    set_model(18.0e6, 1.25e6, 63.37);
    model.win_mode = mode;
    power_up(16'h0003);
    wait_lock(4000, lock_us);
    check(locked, $sformatf("%s: locked", name));
    repeat (70) @(negedge clk_ctrl);
    expect_phase(name, expected);
    model.offset = model.offset + 1000.0;
    wait_cycles_until_lol(300, cycles);
    check(!lol && locked && dut.state == TRACK, $sformatf("%s: lol %0d, locked %0d, state %0d after a step",
                                                          name, lol, locked, dut.state));
  endtask

  // Watchdog
  // clk_fb runs 2 counts fast whatever the codes, and the sampler alternates, so lock never
  // qualifies and the tracking state outlasts its watchdog.
  task automatic watchdog();
    real         lock_us;
    logic [15:0] data;
    set_model(18.0e6, 1.25e6, 63.37);
    model.clock_mode = model.CLOCK_FIXED;
    model.fixed_hz   = 312.5e6 * 514.0 / 512.0;
    model.bb_mode    = model.BB_ALTERNATE;
    power_up(16'h0003);
    wait_lock(6000, lock_us);
    check(dut.cal_fail && dut.cause == 3'd4 && !locked,
          $sformatf("watchdog: cal_fail %0d with cause %0d after %.2f us", dut.cal_fail, dut.cause, lock_us));
    apb_read(6'h08, data);
    check(data[3:0] == HOLD && data[6] && data[10:8] == 3'd4, $sformatf("watchdog: STATUS 0x%04h", data));
    check(!pfd_en && !dut.integral_enable, "watchdog: PFD and integral path off in hold");
    apb_read(6'h0A, data);
    check(data >= 16'd513 && data <= 16'd515, $sformatf("watchdog: COUNT %0d, expected 514 within 1", data));
    apb_write(6'h00, 16'h0000);
    repeat (2) @(negedge clk_ctrl);
    check(dut.state == IDLE && !dut.cal_fail, "watchdog: disable clears cal_fail");
  endtask

  // Holds in auto mode
  task automatic holds();
    int start;
    lock_then(16'h0003);
    apb_write(6'h03, 16'h802C);
    repeat (2) @(negedge clk_ctrl);
    check(dut.shift == 4'd2, $sformatf("GAIN hold in auto: shift %0d, expected 2", dut.shift));
    apb_write(6'h03, 16'h002C);
    apb_write(6'h02, 16'hA800);
    model.bb_mode = model.BB_HIGH;
    repeat (2) @(negedge clk_ctrl);
    start = dut.fine_code;
    repeat (50) @(negedge clk_ctrl);
    check(dut.fine_code == start && start == 40 * ONE_STEP, "FINE hold in auto: accumulator loaded and held");
    apb_write(6'h01, 16'h8011);
    check(coarse == 7'h11, "COARSE override in auto");
    model.bb_mode = model.BB_PHASE;
  endtask

  initial begin
    nominal_lock();
    recentre_carry("carry at 64, BANDF 12", 64, 16'h600F, 1.5e6);
    recentre_carry("carry at 64, BANDF 18", 64, 16'h900F, 1.0e6);
    recentre_carry("carry at 2, BANDF 12", 2, 16'h600F, 1.5e6);
    recentre_carry("carry at 2, BANDF 18", 2, 16'h900F, 1.0e6);
    recentre_carry("carry at 126, BANDF 12", 126, 16'h600F, 1.5e6);
    recentre_carry("carry at 126, BANDF 18", 126, 16'h900F, 1.0e6);
    range_end("top end", -0.9);
    range_end("bottom end", 127.9);
    clamp_rescue();
    sign_run();
    frequency_steps();
    count_error();
    clamp_lol();
    relock();
    window_step(1000.0);
    window_step(-1000.0);
    window_relock();
    window_fault("window stuck low", model.WIN_LOW, 4'b1100);
    window_fault("window stuck high", model.WIN_HIGH, 4'b1000);
    window_fault("window reversed", model.WIN_REVERSED, 4'b0100);
    watchdog();
    holds();
    check(known, "outputs known throughout");

    if (errors == 0)
      $display("PASS: %0d checks", checks);
    else
      $display("FAIL: %0d of %0d checks", errors, checks);
    $finish;
  end

endmodule
