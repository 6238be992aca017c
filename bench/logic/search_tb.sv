// Band-search and calibration-failure cases of pll_ctrl with a behavioural oscillator

`timescale 1ps/1fs

module search_tb;

  localparam real REF_PERIOD = 3200.0;
  localparam real TARGET     = 10.0e9;

  // A case may run this many clk_ctrl cycles after enable, 38 us at the nominal reference.
  localparam int CYCLE_LIMIT = 3000;

  localparam int STATE_PULLIN = 4;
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

  // WINDOW and BAND for a case, written before enable; 0 keeps the reset value
  logic [15:0] window_register = '0;
  logic [15:0] band_register   = '0;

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

  // Reset, release and enable in auto mode
  task automatic start_run(input real delay);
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
    apb_write(6'h00, 16'h0003);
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
      window_register = '0;
      band_register   = '0;
      fields = $sscanf(line, "%s %s %f %f %f %h %h", name, kind, first, second, third,
                       window_register, band_register);
      if (fields < 2 || name.substr(0, 0) == "#")
        continue;

      model.top         = 11.3e9;
      model.band        = 18.0e6;
      model.fine_step   = 1.25e6;
      model.carry_code  = -1;
      model.target      = TARGET;
      model.clock_mode  = model.CLOCK_RUNNING;
      model.bb_mode     = model.BB_PHASE;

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
      end else begin
        report(name, 1'b0, $sformatf("unknown case kind %s", kind));
      end
    end
    $fclose(handle);

    $display("SUMMARY %0d cases %0d failed", cases, failed);
    $finish;
  end

endmodule
