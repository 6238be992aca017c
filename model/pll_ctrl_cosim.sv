// pll_ctrl and its register writes behind a few vector ports for d_cosim

`timescale 1ps/1ps

// The Icarus shim of d_cosim carries each port in one 32-bit word and hangs on a wider port, so
// the fine code leaves through three ports of at most 32 bits behind the 14 other outputs.
module pll_ctrl_cosim (
  input  logic [4:0]  din,
  output logic [13:0] dout,
`ifdef LOGIC_BENCH
  output logic [6:0]  fine_count
`else
  output logic [31:0] fine_low,
  output logic [31:0] fine_mid,
  output logic [15:0] fine_high
`endif
);

  logic [4:0]  din_held;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pready;
  logic        clk_ctrl;
  logic        pfd_en;
  logic        bias_en;
  logic        vco_en;
  logic        locked;
  logic        lol;
  logic [6:0]  coarse;
  logic [79:0] fine;
  logic        done;

  // Input hysteresis
  // adc_bridge reports an unknown level between its thresholds, and 0 to x counts as a posedge in
  // Verilog, so every edge would clock twice. Each input keeps its last known level instead.
  always @(din)
    for (int i = 0; i < 5; i++)
      if (!$isunknown(din[i]))
        din_held[i] = din[i];

  pll_ctrl dut (
    .clk_ref  (din_held[0]),
    .clk_fb   (din_held[1]),
    .bb       (din_held[2]),
    .win      (din_held[3]),
    .rst_n    (din_held[4]),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .clk_ctrl (clk_ctrl),
    .locked   (locked),
    .lol      (lol),
    .coarse   (coarse),
    .fine     (fine),
    .pfd_en   (pfd_en),
    .bias_en  (bias_en),
    .vco_en   (vco_en)
  );

  reg_writer writer (
    .clk     (clk_ctrl),
    .pready  (pready),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .done    (done)
  );

  assign dout = {done, coarse, lol, locked, vco_en, bias_en, pfd_en, clk_ctrl};

`ifndef LOGIC_BENCH
  assign fine_low  = fine[31:0];
  assign fine_mid  = fine[63:32];
  assign fine_high = fine[79:64];
`else
  // The logic bench sums the cells here, because the bank only ever adds them. Seven bridges in
  // place of 80 make its long runs three times faster.
  assign fine_count = 7'($countones(fine));

  // Trace
  // One row a clk_ctrl cycle, taken just before its rising edge. The ports carry no STATUS or
  // accumulator, so the rows read them inside pll_ctrl. Each row is flushed at once, because
  // ngspice ends the co-simulation without closing its files.
  int trace;

  initial begin
    trace = $fopen("trace.txt", "w");
    $fdisplay(trace, "time state locked lol cal_fail cause lol_cause recentres run_long shift code coarse pfd_en bb win window_lol armed fault_lock fault_search");
  end

  always @(posedge clk_ctrl) begin
    $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time,
              dut.status[3:0], locked, lol, dut.status[6], dut.status[10:8], dut.status[12:11],
              dut.status[14:13], dut.status[15], dut.shift, dut.fine_code, coarse, pfd_en,
              dut.bb_pack, dut.win_pack, dut.window_lol, dut.window_armed, dut.window_fault_lock,
              dut.window_fault_search);
    $fflush(trace);
  end
`endif

endmodule
