// Register block on the APB-style port, clocked by clk_ctrl

module pll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [3:0]  ctrl_reg,
  output logic [15:0] coarse_reg,
  output logic [15:0] fine_reg,
  output logic [15:0] gain_reg,
  output logic        fine_write,
  input  logic [15:0] codes
);

  localparam logic [5:0] ADDR_CTRL   = 6'h00;
  localparam logic [5:0] ADDR_COARSE = 6'h01;
  localparam logic [5:0] ADDR_FINE   = 6'h02;
  localparam logic [5:0] ADDR_GAIN   = 6'h03;
  localparam logic [5:0] ADDR_CODES  = 6'h09;

  logic write;

  assign write = psel && penable && pwrite && pready;

  // Write path
  // Reset values: coarse 64, fine 40.0, tracking shift 12, start shift 2.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pready     <= 1'b0;
      ctrl_reg   <= '0;
      coarse_reg <= 16'h0040;
      fine_reg   <= 16'h2800;
      gain_reg   <= 16'h002C;
      fine_write <= 1'b0;
    end else begin
      pready     <= 1'b1;
      fine_write <= write && paddr == ADDR_FINE;
      if (write)
        case (paddr)
          ADDR_CTRL:   ctrl_reg   <= pwdata[3:0];
          ADDR_COARSE: coarse_reg <= {pwdata[15], 8'b0, pwdata[6:0]};
          ADDR_FINE:   fine_reg   <= pwdata;
          ADDR_GAIN:   gain_reg   <= {pwdata[15], 7'b0, pwdata[7:0]};
          default: ;
        endcase
    end

  // Read-back
  always_comb
    case (paddr)
      ADDR_CTRL:   prdata = {12'b0, ctrl_reg};
      ADDR_COARSE: prdata = coarse_reg;
      ADDR_FINE:   prdata = fine_reg;
      ADDR_GAIN:   prdata = gain_reg;
      ADDR_CODES:  prdata = codes;
      default:     prdata = '0;
    endcase

endmodule
