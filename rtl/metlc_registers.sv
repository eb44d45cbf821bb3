// Register block of the control port.
module metlc_registers (
  input  logic       clk_ctrl,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // CONTROL
  output logic       start,
  output logic       preset_start,
  output logic       auto_restart,
  output logic       out5g_enable,
  output logic       out2g5_enable,
  output logic       band_override,
  output logic [3:0] band_setting,
  output logic       pump_override,
  output logic [4:0] pump_setting,
  output logic [3:0] search_log2,
  output logic [3:0] cal_log2,

  // STATUS
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       osc_fail,
  input  logic       lock_lost,
  input  logic       busy,
  input  logic       started,
  input  logic [3:0] band,
  input  logic [4:0] icp
);

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_PUMP    = 3'd2;
  localparam logic [2:0] ADDR_WINDOWS = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;
  localparam logic [2:0] ADDR_BAND_RESULT = 3'd5;
  localparam logic [2:0] ADDR_PUMP_RESULT = 3'd6;

  localparam logic [3:0] WINDOW_LOG2_MIN = 4'd6;
  localparam logic [3:0] WINDOW_LOG2_MAX = 4'd12;

  // Window lengths are held within 64 to 4096 reference cycles, so a read shows what is used.
  function automatic logic [3:0] clamp_window(input logic [3:0] value);
    if (value < WINDOW_LOG2_MIN)      return WINDOW_LOG2_MIN;
    else if (value > WINDOW_LOG2_MAX) return WINDOW_LOG2_MAX;
    else                              return value;
  endfunction

  // STROBES
  assign start        = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[0];
  assign preset_start = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[1];

  // WRITES
  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      auto_restart  <= 1'b1;
      out5g_enable  <= 1'b1;
      out2g5_enable <= 1'b1;
      band_override <= 1'b0;
      band_setting  <= 4'd0;
      pump_override <= 1'b0;
      pump_setting  <= 5'd16;
      search_log2   <= 4'd8;
      cal_log2      <= 4'd9;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          auto_restart  <= reg_wdata[2];
          out5g_enable  <= reg_wdata[3];
          out2g5_enable <= reg_wdata[4];
        end
        ADDR_BAND: begin
          band_override <= reg_wdata[4];
          band_setting  <= reg_wdata[3:0];
        end
        ADDR_PUMP: begin
          pump_override <= reg_wdata[5];
          pump_setting  <= reg_wdata[4:0];
        end
        ADDR_WINDOWS: begin
          search_log2 <= clamp_window(reg_wdata[3:0]);
          cal_log2    <= clamp_window(reg_wdata[7:4]);
        end
        default: ;
      endcase
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:     reg_rdata = {3'b000, out2g5_enable, out5g_enable, auto_restart, 2'b00};
      ADDR_BAND:        reg_rdata = {3'b000, band_override, band_setting};
      ADDR_PUMP:        reg_rdata = {2'b00, pump_override, pump_setting};
      ADDR_WINDOWS:     reg_rdata = {cal_log2, search_log2};
      ADDR_STATUS:      reg_rdata = {3'b000, osc_fail, busy, lock_lost, cal_fail, lock};
      ADDR_BAND_RESULT: reg_rdata = started ? {4'b0000, band} : 8'h00;
      ADDR_PUMP_RESULT: reg_rdata = started ? {3'b000, icp} : 8'h00;
      default:          reg_rdata = 8'h00;
    endcase
  end

endmodule
