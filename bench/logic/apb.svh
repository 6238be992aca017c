// Register port tasks, included in the body of a testbench that names the port's signals as
// pll_ctrl does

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
  paddr   = '0;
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
  paddr   = '0;
endtask
