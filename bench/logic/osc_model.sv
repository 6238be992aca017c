// Behavioural oscillator, divider and sampler for the Icarus benches of pll_ctrl

`timescale 1ps/1fs

module osc_model (
  input  logic        clk_ref,
  input  logic        vco_en,
  input  logic [6:0]  coarse,
  input  logic [79:0] fine,
  input  logic        pfd_en,
  output logic        clk_fb,
  output logic        bb,
  output logic        win
);

  localparam int CLOCK_RUNNING = 0;
  localparam int CLOCK_STUCK   = 1;
  localparam int CLOCK_FIXED   = 2;

  localparam int BB_PHASE     = 0;
  localparam int BB_ALTERNATE = 1;
  localparam int BB_HIGH      = 2;
  localparam int BB_LOW       = 3;
  localparam int BB_PATTERN   = 4;

  localparam int WIN_PHASE    = 0;
  localparam int WIN_LOW      = 1;
  localparam int WIN_HIGH     = 2;
  localparam int WIN_REVERSED = 3;

  localparam real REF_PERIOD = 3200.0;

  // Tuning, set by the testbench
  // Coarse code 0 is the highest band. A carry code makes the step into it wider by carry_extra,
  // as a coarse DNL error would.
  real         top          = 11.3e9;
  real         band         = 18.0e6;
  real         fine_step    = 1.25e6;
  int          carry_code   = -1;
  real         carry_extra  = 0.0;
  int          coarse_stuck = -1;
  real         target       = 10.0e9;
  real         start_delay  = 0.0;
  real         fixed_hz     = 250.0e6;
  int          clock_mode   = CLOCK_RUNNING;
  int          bb_mode      = BB_PHASE;
  logic [15:0] bb_pattern   = 16'b0;
  int          win_mode     = WIN_PHASE;
  bit          running      = 1'b0;

  function automatic real frequency_at(input int coarse_code, input int cells);
    real frequency;
    frequency = top - band * coarse_code - fine_step * (cells - 40);
    if (carry_code >= 0 && coarse_code >= carry_code)
      frequency = frequency - carry_extra;
    return frequency;
  endfunction

  // A coarse bank that has stopped responding stays at coarse_stuck.
  function automatic real frequency();
    return frequency_at((coarse_stuck >= 0) ? coarse_stuck : int'(coarse), $countones(fine));
  endfunction

  // Divided clock
  // Each half period is taken from the codes at its start, so a code change shows within one.
  initial clk_fb = 1'b0;

  always begin
    wait (running && vco_en);
    #(start_delay);
    while (running && vco_en)
      case (clock_mode)
        CLOCK_STUCK: begin
          clk_fb = 1'b0;
          #(1000.0);
        end
        CLOCK_FIXED: begin
          #(0.5e12 / fixed_hz);
          clk_fb = ~clk_fb;
        end
        default: begin
          #(16.0e12 / frequency());
          clk_fb = ~clk_fb;
        end
      endcase
    clk_fb = 1'b0;
  end

  // Feedback edge ahead of the reference edge, in ps
  // The frequency error walks it every reference cycle, and while pfd_en is high the
  // proportional path pulls it back with a time constant of 50 reference cycles. That pull holds
  // a frequency error of up to 1% (100 MHz) without a slip, near the varactor's 87 MHz, so the
  // cases that park the fine code on a clamp stay within it. A testbench adds a phase step to it
  // directly.
  real offset = 0.0;

  function automatic real wrapped(input real value);
    real result;
    result = value;
    while (result > REF_PERIOD / 2)
      result = result - REF_PERIOD;
    while (result <= -REF_PERIOD / 2)
      result = result + REF_PERIOD;
    return result;
  endfunction

  // Sampler and window
  // bb is 1 while the feedback edge leads the reference edge, and win is 1 while the edges lie
  // within a quarter period of each other. Both change 300 ps after the reference edge. A
  // frequency error reaches bb only through the phase it walks, so after the code crosses the
  // target the sign holds until the proportional path has brought the phase back, about 50
  // reference cycles, as in the loop.
  int decision_count = 0;

  initial begin
    bb  = 1'b0;
    win = 1'b0;
  end

  always @(posedge clk_ref) begin
    decision_count++;
    if (running && vco_en)
      offset = wrapped(offset + REF_PERIOD * (frequency() - target) / target);
    if (pfd_en)
      offset = offset * (1.0 - 1.0 / 50.0);
    #300.0;
    case (bb_mode)
      BB_ALTERNATE: bb = decision_count[0];
      BB_HIGH:      bb = 1'b1;
      BB_LOW:       bb = 1'b0;
      BB_PATTERN:   bb = bb_pattern[decision_count % 16];
      default:      bb = offset > 0.0;
    endcase
    case (win_mode)
      WIN_LOW:      win = 1'b0;
      WIN_HIGH:     win = 1'b1;
      WIN_REVERSED: win = !(offset > -REF_PERIOD / 4 && offset < REF_PERIOD / 4);
      default:      win = offset > -REF_PERIOD / 4 && offset < REF_PERIOD / 4;
    endcase
  end

endmodule
