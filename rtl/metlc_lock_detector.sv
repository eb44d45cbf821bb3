// Lock and cycle-slip detection on the coherent phase count.
module metlc_lock_detector (
  input  logic        clk_ctrl,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] phase,
  input  logic [3:0]  window_log2,   // search window in reference cycles, 6 to 12
  output logic        locked,
  output logic        slip
);

  // Four search windows of W reference cycles last W clk_ctrl cycles.
  logic [11:0] timer;
  logic [11:0] timer_last;
  logic [15:0] anchor;
  logic signed [15:0] offset;
  logic        steady;

  assign timer_last = 12'((13'd1 << window_log2) - 13'd1);
  assign offset     = phase - anchor;

  // A sample next to the counter's edge reads one count either side, so one count is still steady
  // and a slip must move the phase by three counts of the four that a reference cycle makes.
  assign steady = offset >= -16'sd1 && offset <= 16'sd1;
  assign slip   = locked && (offset > 16'sd2 || offset < -16'sd2);

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      timer  <= '0;
      anchor <= '0;
    end else if (!enable) begin
      locked <= 1'b0;
      timer  <= '0;
      anchor <= phase;
    end else if (!locked) begin
      if (!steady) begin
        timer  <= '0;
        anchor <= phase;
      end else if (timer == timer_last) begin
        locked <= 1'b1;
      end else begin
        timer <= timer + 12'd1;
      end
    end
  end

endmodule
