// Control logic of the metlc PLL.
module metlc_logic (
  input  logic       clk_ctrl,
  input  logic       rst_n,
  input  logic       fdiv,
  input  logic [1:0] q,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       pfd_enable,
  output logic [1:0] force_mode,   // drives the pump's force[1:0]
  output logic [4:0] icp,
  output logic [3:0] band,
  output logic       out5g_en,
  output logic       out2g5_en,
  output logic       lock,
  output logic       cal_fail
);

  // RESETS
  logic rst_ctrl_n;
  logic rst_fdiv_n;

  metlc_reset_sync u_reset_ctrl (.clk(clk_ctrl), .rst_n(rst_n), .rst_sync_n(rst_ctrl_n));
  metlc_reset_sync u_reset_fdiv (.clk(fdiv),     .rst_n(rst_n), .rst_sync_n(rst_fdiv_n));

  // REFERENCE WATCHDOG
  logic reference_stalled;
  logic reference_stall;

  metlc_ref_watchdog u_watchdog (
    .clk_ctrl    (clk_ctrl),
    .rst_ctrl_n  (rst_ctrl_n),
    .fdiv        (fdiv),
    .rst_fdiv_n  (rst_fdiv_n),
    .stalled     (reference_stalled),
    .stall_event (reference_stall)
  );

  // GATED OUTPUTS
  // A stalled reference clears lock and gates the outputs from the fdiv domain at once, because
  // the sequencer sees nothing until clk_ctrl returns. lock_lost reads set from the same instant.
  logic locked;
  logic out5g_enabled;
  logic out2g5_enabled;
  logic lock_lost_seen;

  assign lock      = locked && !reference_stalled;
  assign out5g_en  = out5g_enabled && !reference_stalled;
  assign out2g5_en = out2g5_enabled && !reference_stalled;

  // REGISTERS
  logic       start;
  logic       preset_start;
  logic       auto_restart;
  logic       out5g_enable;
  logic       out2g5_enable;
  logic       band_override;
  logic [3:0] band_setting;
  logic       pump_override;
  logic [4:0] pump_setting;
  logic [3:0] search_log2;
  logic [3:0] cal_log2;
  logic       lock_lost;
  logic       osc_fail;
  logic       busy;
  logic       started;

  metlc_registers u_registers (
    .clk_ctrl      (clk_ctrl),
    .rst_n         (rst_ctrl_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .start         (start),
    .preset_start  (preset_start),
    .auto_restart  (auto_restart),
    .out5g_enable  (out5g_enable),
    .out2g5_enable (out2g5_enable),
    .band_override (band_override),
    .band_setting  (band_setting),
    .pump_override (pump_override),
    .pump_setting  (pump_setting),
    .search_log2   (search_log2),
    .cal_log2      (cal_log2),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .osc_fail      (osc_fail),
    .lock_lost     (lock_lost_seen),
    .busy          (busy),
    .started       (started),
    .band          (band),
    .icp           (icp)
  );

  assign lock_lost_seen = lock_lost || (locked && reference_stalled);

  // FREQUENCY COUNTER
  logic               measure_start;
  logic               measure_cancel;
  logic               measure_done;
  logic signed [19:0] measure_error;
  logic               measure_silent;
  logic               measure_gapped;
  logic [15:0]        phase;
  logic [3:0]         measure_log2;

  metlc_freq_counter u_counter (
    .clk_ctrl      (clk_ctrl),
    .rst_ctrl_n    (rst_ctrl_n),
    .fdiv          (fdiv),
    .rst_fdiv_n    (rst_fdiv_n),
    .q             (q),
    .window_log2   (measure_log2),
    .measure_start (measure_start),
    .measure_cancel (measure_cancel),
    .measure_done  (measure_done),
    .measure_error (measure_error),
    .measure_silent (measure_silent),
    .measure_gapped (measure_gapped),
    .phase         (phase)
  );

  // LOCK DETECTOR
  logic detect_enable;
  logic detect_locked;
  logic detect_slip;
  logic [3:0] detect_log2;

  metlc_lock_detector u_lock_detector (
    .clk_ctrl    (clk_ctrl),
    .rst_n       (rst_ctrl_n),
    .enable      (detect_enable),
    .phase       (phase),
    .window_log2 (detect_log2),
    .locked      (detect_locked),
    .slip        (detect_slip)
  );

  // GAIN CALIBRATION
  logic               cal_start;
  logic signed [19:0] up_error;
  logic signed [19:0] mid_error;
  logic signed [19:0] down_error;
  logic               cal_done;
  logic               cal_fault;
  logic [4:0]         cal_code;
  logic [3:0]         cal_window_log2;

  metlc_gain_cal u_gain_cal (
    .clk_ctrl    (clk_ctrl),
    .rst_n       (rst_ctrl_n),
    .start       (cal_start),
    .up_error    (up_error),
    .mid_error   (mid_error),
    .down_error  (down_error),
    .window_log2 (cal_window_log2),
    .done        (cal_done),
    .fault       (cal_fault),
    .code        (cal_code)
  );

  // SEQUENCER
  metlc_sequencer u_sequencer (
    .clk_ctrl      (clk_ctrl),
    .rst_n         (rst_ctrl_n),
    .start         (start),
    .preset_start  (preset_start),
    .auto_restart  (auto_restart),
    .out5g_enable  (out5g_enable),
    .out2g5_enable (out2g5_enable),
    .band_override (band_override),
    .band_setting  (band_setting),
    .pump_override (pump_override),
    .pump_setting  (pump_setting),
    .search_log2   (search_log2),
    .cal_log2      (cal_log2),
    .measure_start (measure_start),
    .measure_cancel (measure_cancel),
    .measure_log2  (measure_log2),
    .measure_done  (measure_done),
    .measure_error (measure_error),
    .measure_silent (measure_silent),
    .measure_gapped (measure_gapped),
    .reference_stall (reference_stall),
    .detect_enable (detect_enable),
    .detect_log2   (detect_log2),
    .detect_locked (detect_locked),
    .detect_slip   (detect_slip),
    .cal_start     (cal_start),
    .up_error      (up_error),
    .mid_error     (mid_error),
    .down_error    (down_error),
    .cal_done      (cal_done),
    .cal_fault     (cal_fault),
    .cal_code      (cal_code),
    .cal_window_log2 (cal_window_log2),
    .pfd_enable    (pfd_enable),
    .force_mode    (force_mode),
    .icp           (icp),
    .band          (band),
    .out5g_en      (out5g_enabled),
    .out2g5_en     (out2g5_enabled),
    .lock          (locked),
    .cal_fail      (cal_fail),
    .osc_fail      (osc_fail),
    .lock_lost     (lock_lost),
    .busy          (busy),
    .started       (started)
  );

endmodule
