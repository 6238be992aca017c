// Monitors for the Icarus testbenches of pll_ctrl, included in the body of a testbench with its
// dut, model, clk_ctrl, coarse and locked

// Frequency across each re-centre and undo
// The coarse code moves at the end of the 2^-6 stage and the accumulator is loaded BANDF steps
// the other way on the next edge, so we compare the model's frequency two cycles apart. It may
// move by the band's misfit against BANDF fine steps (0.125 MHz at the defaults, more across a
// planted carry), plus half a fine step for the one 2^-6 update between the two readings and
// the load's rounding to 1/16 step.
int  recentre_moves  = 0;
int  recentre_over   = 0;
real recentre_excess = 0.0;
int  watch_state     = 0;
int  watch_coarse    = 0;
real watch_code      = 0.0;
int  moved_coarse    = 0;
real moved_code      = 0.0;
bit  move_pending    = 1'b0;

function automatic real code_steps();
  return real'(dut.fine_code) / 16384.0;
endfunction

function automatic real frequency_of(input int coarse_code, input real code);
  return model.frequency_at(coarse_code, 40) - model.fine_step * (code - 40.0);
endfunction

always @(negedge clk_ctrl) begin
  real moved;
  real misfit;
  real bound;
  real side;
  if (move_pending) begin
    move_pending = 1'b0;
    side   = (int'(coarse) > moved_coarse) ? 1.0 : -1.0;
    moved  = frequency_of(int'(coarse), code_steps()) - frequency_of(moved_coarse, moved_code);
    misfit = model.frequency_at(int'(coarse), 40) - model.frequency_at(moved_coarse, 40)
             + side * real'(dut.band_fine) / 16.0 * model.fine_step;
    bound  = $abs(misfit) + 0.5 * model.fine_step;
    recentre_moves++;
    if ($abs(moved) > bound) begin
      recentre_over++;
      if ($abs(moved) - bound > recentre_excess)
        recentre_excess = $abs(moved) - bound;
    end
  end
  if (watch_state == 7 && int'(dut.state) == 6 && int'(coarse) != watch_coarse) begin
    moved_coarse = watch_coarse;
    moved_code   = watch_code;
    move_pending = 1'b1;
  end
  watch_state  = int'(dut.state);
  watch_coarse = int'(coarse);
  watch_code   = code_steps();
end

// Conditions of each lock declaration
// Our own count of the sign run, kept from the packed decisions as the lock detector takes them
// and never cleared. A lock needs 64 cycles in tracking after any clear, so a run that reaches
// back past a clear is long in the detector too.
int watch_run        = 0;
bit watch_sign       = 1'b0;
int watch_run_before = 0;
bit watch_clamped    = 1'b0;
bit watch_locked     = 1'b0;
int lock_rises       = 0;
int dirty_locks      = 0;
int longest_at_lock  = 0;

always @(posedge clk_ctrl) begin
  watch_run_before = watch_run;
  watch_clamped    = dut.at_min || dut.at_max;
  for (int i = 3; i >= 0; i--)
    if (watch_run == 0 || dut.bb_pack[i] !== watch_sign) begin
      watch_run  = 1;
      watch_sign = dut.bb_pack[i];
    end else begin
      watch_run++;
    end
end

always @(negedge clk_ctrl) begin
  if (locked && !watch_locked) begin
    lock_rises++;
    if (watch_run_before >= 128 || watch_clamped)
      dirty_locks++;
    if (watch_run_before > longest_at_lock)
      longest_at_lock = watch_run_before;
  end
  watch_locked = locked;
end

task automatic clear_watch();
  recentre_moves  = 0;
  recentre_over   = 0;
  recentre_excess = 0.0;
  lock_rises      = 0;
  dirty_locks     = 0;
  longest_at_lock = 0;
endtask
