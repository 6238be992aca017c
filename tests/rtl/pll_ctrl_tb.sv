// Self-checking testbench of pll_ctrl

`timescale 1ps/1ps

module pll_ctrl_tb;

  localparam int REF_PERIOD = 3200;

  // Accumulator values in units of 2^-14 of a fine step
  localparam int ONE_STEP = 16384;
  localparam int CODE_MIN = 8192;
  localparam int CODE_MAX = 1302528;

  logic        clk_ref = 1'b0;
  logic        clk_fb  = 1'b0;
  logic        bb      = 1'b0;
  logic        win     = 1'b1;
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

  // bb follows one of these patterns, indexed by falling edge of clk_ref
  typedef enum {BB_LEVEL, BB_FALLING_HIGH, BB_FALLING_LOW, BB_ALTERNATE, BB_ONE_IN_FIVE, BB_THREE_IN_FOUR} bb_mode_t;
  bb_mode_t bb_mode  = BB_LEVEL;
  logic     bb_level = 1'b0;
  int       fall_count = 0;

  pll_ctrl dut (.*);

  // Clocks
  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;
  always #(REF_PERIOD / 2) clk_fb  = ~clk_fb;

  // Watchdog
  initial begin
    #1_000_000_000;
    $display("FAIL: watchdog expired");
    $finish;
  end

  // bb stimulus
  // Patterns change bb 300 ps after the rising edge, as the CML sampler does. The falling-edge
  // patterns also put the opposite level around every rising edge, so a capture on the wrong edge
  // turns the sign round.
  always @(posedge clk_ref) begin
    #300;
    case (bb_mode)
      BB_LEVEL:         bb = bb_level;
      BB_FALLING_HIGH:  bb = 1'b1;
      BB_FALLING_LOW:   bb = 1'b0;
      BB_ALTERNATE:     bb = (fall_count % 2) == 0;
      BB_ONE_IN_FIVE:   bb = (fall_count % 5) == 0;
      BB_THREE_IN_FOUR: bb = (fall_count % 4) != 0;
    endcase
  end

  always @(negedge clk_ref) begin
    fall_count++;
    #700;
    case (bb_mode)
      BB_FALLING_HIGH: bb = 1'b0;
      BB_FALLING_LOW:  bb = 1'b1;
      default: ;
    endcase
  end

  // Window stimulus
  // With win_falling set, win is low only around the falling edges of clk_ref.
  logic win_level   = 1'b1;
  bit   win_falling = 1'b0;

  always @(posedge clk_ref) begin
    #300;
    win = win_falling ? 1'b0 : win_level;
  end

  always @(negedge clk_ref) begin
    #700;
    if (win_falling)
      win = 1'b1;
  end

  // Gray counter on clk_fb
  // Exactly one bit may change on each clk_fb edge. The edge that meets the reset release is
  // left out, because here clk_fb and clk_ref rise together and the release races the count.
  int  gray_steps = 0;
  bit  gray_single = 1'b1;
  bit  gray_running = 1'b0;
  logic [11:0] gray_last = '0;
  logic [11:0] gray_change;

  always @(posedge clk_fb) begin
    #100;
    if (dut.ref_rst_n && gray_running) begin
      // The change is stored before it is counted, because Icarus 13's $countones miscounted
      // the XOR expression written in its argument.
      gray_change = dut.gray ^ gray_last;
      if ($countones(gray_change) != 1)
        gray_single = 1'b0;
      gray_steps++;
    end
    gray_running = dut.ref_rst_n;
    gray_last    = dut.gray;
  end

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      errors++;
      $display("FAIL: %s (at %0t ps)", message, $time);
    end
  endtask

  // Register port
  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_ctrl);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge clk_ctrl);
    penable = 1'b1;
    while (!pready) @(negedge clk_ctrl);
    @(negedge clk_ctrl);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk_ctrl);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge clk_ctrl);
    penable = 1'b1;
    @(posedge clk_ctrl);
    data = prdata;
    @(negedge clk_ctrl);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic expect_register(input logic [5:0] address, input logic [15:0] expected, input string name);
    logic [15:0] data;
    apb_read(address, data);
    check(data === expected, $sformatf("%s reads 0x%04h, expected 0x%04h", name, data, expected));
  endtask

  function automatic int code_now();
    return int'(dut.integral.code);
  endfunction

  // FINE takes 7.8 fixed point, so a value in 2^-14 units loses its six lowest bits.
  task automatic load_fine(input int code, input bit hold);
    apb_write(6'h02, {hold, 15'(code >> 6)});
    repeat (2) @(negedge clk_ctrl);
  endtask

  // Accumulator change over a number of clk_ctrl cycles, after the pipeline has settled
  task automatic measure_drift(input int cycles, output int drift);
    int start;
    repeat (4) @(negedge clk_ctrl);
    start = code_now();
    repeat (cycles) @(negedge clk_ctrl);
    drift = code_now() - start;
  endtask

  task automatic expect_drift(input int cycles, input int expected, input string name);
    int drift;
    measure_drift(cycles, drift);
    check(drift == expected, $sformatf("%s drifts %0d, expected %0d", name, drift, expected));
  endtask

  // Modulator mean and thermometer shape
  task automatic expect_mean(input int code, input string name);
    longint total;
    int     level;
    int     floor_level;
    real    mean;
    real    target;
    bit     shape_ok;
    bit     range_ok;

    load_fine(code, 1'b1);
    check(code_now() == code, $sformatf("%s loads %0d, expected %0d", name, code_now(), code));
    total    = 0;
    shape_ok = 1'b1;
    range_ok = 1'b1;
    floor_level = code / ONE_STEP;
    repeat (4096) begin
      @(negedge clk_ctrl);
      level = $countones(fine);
      total += level;
      if ((fine & (fine + 80'd1)) != 80'd0)
        shape_ok = 1'b0;
      if (level != floor_level && level != floor_level + 1)
        range_ok = 1'b0;
    end
    mean   = real'(total) / 4096.0;
    target = real'(code) / ONE_STEP;
    check(shape_ok, $sformatf("%s fine code is a thermometer", name));
    check(range_ok, $sformatf("%s level stays next to the accumulator", name));
    check(mean > target - 1.0 / 64 && mean < target + 1.0 / 64,
          $sformatf("%s mean %f, expected %f", name, mean, target));
  endtask

  // Icarus 13 can return 1 from $isunknown on a wide concatenation of known bits, so the
  // reduction XOR, which is x when any bit is x or z, does the test.
  function automatic bit outputs_known();
    return (^{prdata, pready, clk_ctrl, locked, lol, coarse, fine, pfd_en, bias_en, vco_en}) !== 1'bx;
  endfunction

  task automatic expect_reset_release(input string name);
    int edges;
    edges = 0;
    while (!dut.ref_run && edges < 40) begin
      @(posedge clk_ref);
      #1;
      edges++;
    end
    check(edges == 16, $sformatf("%s internal reset released after %0d clk_ref edges, expected 16", name, edges));
  endtask

  initial begin
    logic [15:0] data;
    time         rise_first;
    time         rise_second;

    // Reset
    #(10 * REF_PERIOD + 700);
    check(outputs_known(), "outputs known in reset");
    check(!pready && !bias_en && !vco_en && !pfd_en, "control outputs low in reset");
    check($countones(fine) == 40 && coarse == 7'd64, "reset codes are fine 40 and coarse 64");
    rst_n = 1'b1;
    expect_reset_release("power-up");
    check(!pready && !bias_en, "logic still held at the release");

    // Reset glitch restarts the count
    #(7 * REF_PERIOD);
    rst_n = 1'b0;
    #500;
    check(!dut.ref_run, "rst_n pulse asserts the internal reset at once");
    rst_n = 1'b1;
    expect_reset_release("after a glitch");

    // clk_ctrl and power-up
    @(posedge clk_ctrl);
    rise_first = $time;
    @(posedge clk_ctrl);
    rise_second = $time;
    check(rise_second - rise_first == 4 * REF_PERIOD, "clk_ctrl is clk_ref / 4");
    wait (pready);
    @(negedge clk_ctrl);
    check(bias_en, "bias_en rises out of reset");
    check(!vco_en, "vco_en follows bias_en later");
    repeat (20) @(negedge clk_ctrl);
    check(vco_en, "vco_en rises");
    check(!locked && !lol, "locked and lol stay low");

    // Reset values
    expect_register(6'h00, 16'h0000, "CTRL");
    expect_register(6'h01, 16'h0040, "COARSE");
    expect_register(6'h02, 16'h2800, "FINE");
    expect_register(6'h03, 16'h002C, "GAIN");
    expect_register(6'h04, 16'h0907, "WINDOW");
    expect_register(6'h05, 16'h740F, "BAND");
    expect_register(6'h06, 16'h0004, "ICP");
    expect_register(6'h08, 16'h0000, "STATUS");
    expect_register(6'h09, 16'h4028, "CODES");
    expect_register(6'h0A, 16'h0000, "COUNT");
    expect_register(6'h0B, 16'h0000, "PHASE");
    check(code_now() == 40 * ONE_STEP, "accumulator resets to 40.0");

    // Write and read-back
    // CTRL bit 5 clears the window lol and is not stored.
    apb_write(6'h00, 16'hFFF8);
    expect_register(6'h00, 16'h0018, "CTRL");
    check(pfd_en, "pfd_en follows CTRL bit 3");
    apb_write(6'h00, 16'h0006);
    expect_register(6'h00, 16'h0006, "CTRL");
    check(!pfd_en, "pfd_en falls with CTRL bit 3");
    apb_write(6'h01, 16'hFF35);
    expect_register(6'h01, 16'h8035, "COARSE");
    check(coarse == 7'h35, "coarse follows COARSE");
    apb_write(6'h01, 16'h0040);
    apb_write(6'h03, 16'h80A7);
    expect_register(6'h03, 16'h80A7, "GAIN");
    apb_write(6'h03, 16'h002C);
    apb_write(6'h02, 16'h2140);
    expect_register(6'h02, 16'h2140, "FINE");
    check(code_now() == 133 * ONE_STEP / 4, "FINE 33.25 loads the accumulator");
    expect_register(6'h09, 16'h4021, "CODES");
    apb_write(6'h3F, 16'h1234);
    expect_register(6'h3F, 16'h0000, "unmapped address");

    // Window lengths saturate at 2^5 and 2^11
    apb_write(6'h04, 16'hFF0A);
    expect_register(6'h04, 16'h0B0A, "WINDOW above range");
    apb_write(6'h04, 16'h0206);
    expect_register(6'h04, 16'h0506, "WINDOW below range");
    apb_write(6'h04, 16'h0907);
    apb_write(6'h05, 16'h8A13);
    expect_register(6'h05, 16'h8A13, "BAND");
    check(dut.band_fine == 9'd276 && dut.band_counts == 7'd19, "BAND fields are BANDF 17.25 and 1.1875 counts");
    apb_write(6'h05, 16'h740F);
    apb_write(6'h06, 16'hFFFB);
    expect_register(6'h06, 16'h0003, "ICP");
    apb_write(6'h06, 16'h0004);

    // Read-only registers ignore writes
    apb_write(6'h08, 16'hFFFF);
    expect_register(6'h08, 16'h0000, "STATUS after a write");
    apb_write(6'h0A, 16'hFFFF);
    expect_register(6'h0A, 16'h0000, "COUNT after a write");
    apb_write(6'h0B, 16'hFFFF);
    expect_register(6'h0B, 16'h0000, "PHASE after a write");

    // Window capture
    // win is packed as bb is, so a low level only around the falling edges reaches every reading.
    win_level = 1'b1;
    repeat (4) @(negedge clk_ctrl);
    check(dut.win_pack == 4'b1111, $sformatf("win high packs 0x%h, expected 0xf", dut.win_pack));
    win_level = 1'b0;
    repeat (4) @(negedge clk_ctrl);
    check(dut.win_pack == 4'b0000, $sformatf("win low packs 0x%h, expected 0x0", dut.win_pack));
    win_level   = 1'b1;
    win_falling = 1'b1;
    repeat (4) @(negedge clk_ctrl);
    check(dut.win_pack == 4'b0000, $sformatf("win low around falling edges packs 0x%h, expected 0x0", dut.win_pack));
    win_falling = 1'b0;
    repeat (4) @(negedge clk_ctrl);
    check(dut.win_pack == 4'b1111, "win high again packs 0xf");

    // Manual mode leaves the sequencer idle
    apb_write(6'h00, 16'h0009);
    repeat (200) @(negedge clk_ctrl);
    check(dut.state == 4'd0 && !locked && !lol, "manual mode keeps the sequencer idle");
    apb_write(6'h00, 16'h0000);

    // Modulator mean for unequal codes
    expect_mean(133 * ONE_STEP / 4, "33.25");
    expect_mean(12 * ONE_STEP + 202 * 64, "12.789");
    expect_mean(71 * ONE_STEP + 26 * 64, "71.102");

    // Integral enable and hold
    bb_mode  = BB_LEVEL;
    bb_level = 1'b1;
    load_fine(40 * ONE_STEP, 1'b0);
    apb_write(6'h00, 16'h0008);
    expect_drift(64, 0, "integral disabled");
    apb_write(6'h00, 16'h0009);
    load_fine(40 * ONE_STEP, 1'b1);
    expect_drift(64, 0, "FINE hold");
    load_fine(40 * ONE_STEP, 1'b0);

    // bb sign at the tracking shift
    // Shift 12 gives 4 LSB a decision and four decisions a cycle.
    bb_level = 1'b1;
    expect_drift(100, 1600, "bb = 1");
    bb_level = 1'b0;
    expect_drift(100, -1600, "bb = 0");

    // Falling-edge capture and the four-decision hand-off
    bb_mode = BB_FALLING_HIGH;
    expect_drift(100, 1600, "bb high only around falling edges");
    bb_mode = BB_FALLING_LOW;
    expect_drift(100, -1600, "bb low only around falling edges");
    // Alternating decisions put both levels at fixed places in each group of four, so a dropped
    // or doubled decision shows as a drift.
    bb_mode = BB_ALTERNATE;
    expect_drift(100, 0, "alternating decisions");
    bb_mode = BB_ONE_IN_FIVE;
    expect_drift(100, -960, "one decision in five high");
    bb_mode = BB_THREE_IN_FOUR;
    expect_drift(100, 800, "three decisions in four high");

    // GAIN tracking shift and hold
    bb_mode  = BB_LEVEL;
    bb_level = 1'b1;
    apb_write(6'h03, 16'h0028);
    expect_drift(10, 10 * 4 * 64, "tracking shift 8");
    apb_write(6'h03, 16'h8048);
    expect_drift(10, 10 * 4 * 1024, "hold at start shift 4");

    // Clamps
    apb_write(6'h03, 16'h8022);
    load_fine(76 * ONE_STEP, 1'b0);
    repeat (20) @(negedge clk_ctrl);
    check(code_now() == CODE_MAX, $sformatf("upper clamp holds %0d, expected %0d", code_now(), CODE_MAX));
    expect_drift(16, 0, "upper clamp");
    bb_level = 1'b0;
    load_fine(3 * ONE_STEP, 1'b0);
    repeat (20) @(negedge clk_ctrl);
    check(code_now() == CODE_MIN, $sformatf("lower clamp holds %0d, expected %0d", code_now(), CODE_MIN));
    expect_drift(16, 0, "lower clamp");
    apb_write(6'h00, 16'h0008);
    load_fine(0, 1'b0);
    check(code_now() == CODE_MIN, "load of 0.0 clamps to 0.5");
    load_fine(80 * ONE_STEP - 64, 1'b0);
    check(code_now() == CODE_MAX, "load of 79.996 clamps to 79.5");
    expect_mean(CODE_MAX, "79.5");
    expect_mean(CODE_MIN, "0.5");

    check(gray_steps > 1000 && gray_single,
          $sformatf("Gray count moves one bit a clk_fb edge over %0d edges", gray_steps));
    check(outputs_known(), "outputs known at the end");

    if (errors == 0)
      $display("PASS: %0d checks", checks);
    else
      $display("FAIL: %0d of %0d checks", errors, checks);
    $finish;
  end

endmodule
