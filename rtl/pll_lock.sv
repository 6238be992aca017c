// Lock qualification and the sign-run rules of tracking. While active, the module measures the
// run of equal bang-bang decisions, four a cycle in the order they arrived, and a span of
// clk_ctrl cycles over which the accumulator stays within one fine step of where the span began.
// The sequencer combines these with the frequency count to declare lock and loss of lock.

module pll_lock (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        clear,
  input  logic [3:0]  decisions,
  input  logic [20:0] code,
  output logic        run_long,
  output logic        run_over,
  output logic        span_done
);

  localparam logic [20:0] ONE_STEP = 21'd16384;

  logic [9:0]  run;
  logic [9:0]  run_next;
  logic        sign;
  logic        sign_next;
  logic [20:0] anchor;
  logic [20:0] distance;
  logic [6:0]  span;

  // Sign run
  // decisions[3] is the oldest of the four.
  always_comb begin
    run_next  = run;
    sign_next = sign;
    for (int i = 3; i >= 0; i--)
      if (run_next == 10'd0 || decisions[i] != sign_next) begin
        run_next  = 10'd1;
        sign_next = decisions[i];
      end else if (run_next != 10'd1023) begin
        run_next = run_next + 10'd1;
      end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run  <= '0;
      sign <= 1'b0;
    end else if (!active || clear) begin
      run  <= '0;
      sign <= 1'b0;
    end else begin
      run  <= run_next;
      sign <= sign_next;
    end

  assign run_long = run >= 10'd128;
  assign run_over = run > 10'd512;

  // Span within one step
  assign distance = (code > anchor) ? code - anchor : anchor - code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      anchor <= '0;
      span   <= '0;
    end else if (!active || clear || distance > ONE_STEP) begin
      anchor <= code;
      span   <= '0;
    end else if (span != 7'd64) begin
      span <= span + 7'd1;
    end

  assign span_done = span == 7'd64;

endmodule
