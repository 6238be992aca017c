// Reset test of pll_ctrl: every output bit that is x or z after the reset is counted

`timescale 1ps/1fs

module reset_tb;

  localparam real REF_PERIOD = 3200.0;
  localparam int  WATCH_CYCLES = 400;

  logic        clk_ref = 1'b0;
  logic        clk_fb;
  logic        bb;
  logic        win;
  logic        rst_n   = 1'b1;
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

  int cases    = 0;
  int failed   = 0;
  int unknowns = 0;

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

  // Output bits, 110 in all
  function automatic logic [109:0] outputs();
    return {prdata, pready, clk_ctrl, locked, lol, coarse, fine, pfd_en, bias_en, vco_en};
  endfunction

  // A bit is unknown when it is x or z. The test goes bit by bit, because Icarus 13's
  // $isunknown can report wide concatenations of known bits as unknown.
  function automatic logic [109:0] unknown_bits(input logic [109:0] value);
    logic [109:0] mask;
    for (int i = 0; i < 110; i++)
      mask[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    return mask;
  endfunction

  // Watch the outputs for a number of clk_ctrl cycles with paddr swept over every address
  task automatic watch(input int cycles, inout logic [109:0] seen);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_ctrl);
      if (!psel)
        paddr = 6'(i);
      #1;
      seen |= unknown_bits(outputs());
    end
    paddr = '0;
  endtask

  task automatic report(input string name, input logic [109:0] seen);
    int count;
    count = $countones(seen);
    cases++;
    unknowns += count;
    if (count != 0)
      failed++;
    $display("CASE %s %s %0d unknown output bits (mask %h)", name, count == 0 ? "PASS" : "FAIL", count, seen);
  endtask

  task automatic assert_reset(input int edges);
    rst_n = 1'b0;
    repeat (edges) @(posedge clk_ref);
    #(REF_PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // Cases
  // power_on: the first reset after time 0, CTRL left at 0
  // auto: the first reset, then CTRL = 0x3 and the search watched
  // reset_in_search: a reset of a few edges in the middle of the band search
  // stuck_clock: the first reset with clk_fb stuck low, then CTRL = 0x3
  task automatic run_case(input string name, input string kind);
    logic [109:0] seen;
    seen = '0;
    model.clock_mode = (kind == "stuck_clock") ? model.CLOCK_STUCK : model.CLOCK_RUNNING;
    model.running    = 1'b1;
    if (kind == "reset_in_search") begin
      assert_reset(8);
      wait (pready);
      apb_write(6'h00, 16'h0003);
      wait (dut.state == 4'd2);
      repeat (50) @(negedge clk_ctrl);
      assert_reset(3);
    end else begin
      assert_reset(8);
    end
    watch(16, seen);
    if (kind == "auto" || kind == "stuck_clock" || kind == "reset_in_search") begin
      wait (pready);
      apb_write(6'h00, 16'h0003);
    end
    watch(WATCH_CYCLES, seen);
    report(name, seen);
  endtask

  initial begin
    string file;
    string name;
    string kind;
    string line;
    int    handle;

    if (!$value$plusargs("cases=%s", file)) begin
      $display("ERROR no case list given (+cases=FILE)");
      $finish;
    end
    handle = $fopen(file, "r");
    if (handle == 0) begin
      $display("ERROR cannot read %s", file);
      $finish;
    end

    // Time 0 leaves every flip-flop unknown until rst_n falls.
    #(REF_PERIOD * 2.3);

    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0)
        break;
      if ($sscanf(line, "%s %s", name, kind) < 2 || name.substr(0, 0) == "#")
        continue;
      run_case(name, kind);
    end
    $fclose(handle);

    $display("RESET_UNKNOWNS %0d", unknowns);
    $display("SUMMARY %0d cases %0d failed", cases, failed);
    $finish;
  end

endmodule
