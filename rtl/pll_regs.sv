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
  output logic [4:0]  ctrl_reg,
  output logic        window_clear,
  output logic [15:0] coarse_reg,
  output logic [15:0] fine_reg,
  output logic [15:0] gain_reg,
  output logic [3:0]  search_log2,
  output logic [3:0]  correct_log2,
  output logic [6:0]  band_counts,
  output logic [8:0]  band_fine,
  output logic [2:0]  icp,
  output logic        fine_write,
  input  logic [15:0] status,
  input  logic [15:0] codes,
  input  logic [11:0] count,
  input  logic [3:0]  phase
);

  localparam logic [5:0] ADDR_CTRL   = 6'h00;
  localparam logic [5:0] ADDR_COARSE = 6'h01;
  localparam logic [5:0] ADDR_FINE   = 6'h02;
  localparam logic [5:0] ADDR_GAIN   = 6'h03;
  localparam logic [5:0] ADDR_WINDOW = 6'h04;
  localparam logic [5:0] ADDR_BAND   = 6'h05;
  localparam logic [5:0] ADDR_ICP    = 6'h06;
  localparam logic [5:0] ADDR_STATUS = 6'h08;
  localparam logic [5:0] ADDR_CODES  = 6'h09;
  localparam logic [5:0] ADDR_COUNT  = 6'h0A;
  localparam logic [5:0] ADDR_PHASE  = 6'h0B;

  logic write;

  assign write = psel && penable && pwrite && pready;

  // Window lengths are held to 2^5 to 2^11 reference cycles, the range the counter serves.
  function automatic logic [3:0] window_field(input logic [3:0] value);
    if (value < 4'd5)
      return 4'd5;
    else if (value > 4'd11)
      return 4'd11;
    else
      return value;
  endfunction

  // Write path
  // Reset values: coarse 64, fine 40.0, tracking shift 12, start shift 2, windows of 128 and
  // 512 reference cycles, a band of 15/16 count and 14.5 fine steps, pump scale 4.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pready       <= 1'b0;
      ctrl_reg     <= '0;
      coarse_reg   <= 16'h0040;
      fine_reg     <= 16'h2800;
      gain_reg     <= 16'h002C;
      search_log2  <= 4'd7;
      correct_log2 <= 4'd9;
      band_counts  <= 7'd15;
      band_fine    <= 9'd232;
      icp          <= 3'd4;
      fine_write   <= 1'b0;
      window_clear <= 1'b0;
    end else begin
      pready       <= 1'b1;
      fine_write   <= write && paddr == ADDR_FINE;
      window_clear <= write && paddr == ADDR_CTRL && pwdata[5];
      if (write)
        case (paddr)
          ADDR_CTRL:   ctrl_reg   <= pwdata[4:0];
          ADDR_COARSE: coarse_reg <= {pwdata[15], 8'b0, pwdata[6:0]};
          ADDR_FINE:   fine_reg   <= pwdata;
          ADDR_GAIN:   gain_reg   <= {pwdata[15], 7'b0, pwdata[7:0]};
          ADDR_WINDOW: begin
            search_log2  <= window_field(pwdata[3:0]);
            correct_log2 <= window_field(pwdata[11:8]);
          end
          ADDR_BAND: begin
            band_counts <= pwdata[6:0];
            band_fine   <= pwdata[15:7];
          end
          ADDR_ICP:    icp <= pwdata[2:0];
          default: ;
        endcase
    end

  // Read-back
  always_comb
    case (paddr)
      ADDR_CTRL:   prdata = {11'b0, ctrl_reg};
      ADDR_COARSE: prdata = coarse_reg;
      ADDR_FINE:   prdata = fine_reg;
      ADDR_GAIN:   prdata = gain_reg;
      ADDR_WINDOW: prdata = {4'b0, correct_log2, 4'b0, search_log2};
      ADDR_BAND:   prdata = {band_fine, band_counts};
      ADDR_ICP:    prdata = {13'b0, icp};
      ADDR_STATUS: prdata = status;
      ADDR_CODES:  prdata = codes;
      ADDR_COUNT:  prdata = {4'b0, count};
      ADDR_PHASE:  prdata = {12'b0, phase};
      default:     prdata = '0;
    endcase

endmodule
