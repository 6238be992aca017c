// Behavioural oscillator, divider and sampler for the Icarus benches of pll_ctrl

`timescale 1ps/1fs

module osc_model (
  input  logic        clk_ref,
  input  logic        vco_en,
  input  logic [6:0]  coarse,
  input  logic [79:0] fine,
  output logic        clk_fb,
  output logic        bb
);

  localparam int CLOCK_RUNNING = 0;
  localparam int CLOCK_STUCK   = 1;
  localparam int CLOCK_FIXED   = 2;

  localparam int BB_FREQUENCY = 0;
  localparam int BB_ALTERNATE = 1;
  localparam int BB_HIGH      = 2;
  localparam int BB_LOW       = 3;

  // Tuning, set by the testbench
  // Coarse code 0 is the highest band. A carry code makes the step into it wider by carry_extra,
  // as a coarse DNL error would.
  real top         = 11.3e9;
  real band        = 18.0e6;
  real fine_step   = 1.25e6;
  int  carry_code  = -1;
  real carry_extra = 0.0;
  real target      = 10.0e9;
  real start_delay = 0.0;
  real fixed_hz    = 250.0e6;
  int  clock_mode  = CLOCK_RUNNING;
  int  bb_mode     = BB_FREQUENCY;
  bit  running     = 1'b0;

  function automatic real frequency_at(input int coarse_code, input int cells);
    real frequency;
    frequency = top - band * coarse_code - fine_step * (cells - 40);
    if (carry_code >= 0 && coarse_code >= carry_code)
      frequency = frequency - carry_extra;
    return frequency;
  endfunction

  function automatic real frequency();
    return frequency_at(int'(coarse), $countones(fine));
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

  // Sampler
  // bb is 1 when the oscillator runs fast, and changes 300 ps after the reference edge.
  int decision_count = 0;

  initial bb = 1'b0;

  always @(posedge clk_ref) begin
    decision_count++;
    #300.0;
    case (bb_mode)
      BB_ALTERNATE: bb = decision_count[0];
      BB_HIGH:      bb = 1'b1;
      BB_LOW:       bb = 1'b0;
      default:      bb = frequency() > target;
    endcase
  end

endmodule
