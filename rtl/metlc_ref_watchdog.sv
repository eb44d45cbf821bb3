// Reference watchdog: fdiv counts the time since the last clk_ctrl edge.
module metlc_ref_watchdog (
  input  logic clk_ctrl,
  input  logic rst_ctrl_n,
  input  logic fdiv,
  input  logic rst_fdiv_n,
  output logic stalled,       // fdiv domain, held until the clk_ctrl domain has taken it
  output logic stall_event    // clk_ctrl domain, one cycle
);

  // A clk_ctrl period is four fdiv periods in lock and 3.6 to 4.5 at any band, force mode or
  // reference. Eight fdiv edges with no clk_ctrl edge seen is a stopped reference.
  localparam logic [3:0] QUIET_LIMIT = 4'd8;

  // BEAT, CLK_CTRL DOMAIN
  logic beat;

  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
    if (!rst_ctrl_n) beat <= 1'b0;
    else             beat <= ~beat;
  end

  // QUIET COUNT, FDIV DOMAIN
  // The count is armed by the first beat after reset, since the clk_ctrl domain leaves its own
  // reset some cycles after this one.
  logic [2:0] beat_sync;
  logic [1:0] taken_sync;
  logic [3:0] quiet;
  logic       armed;
  logic       beat_seen;
  logic       taken;

  assign beat_seen = beat_sync[2] != beat_sync[1];

  always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) begin
      beat_sync  <= '0;
      taken_sync <= '0;
      quiet      <= '0;
      armed      <= 1'b0;
      stalled    <= 1'b0;
    end else begin
      beat_sync  <= {beat_sync[1:0], beat};
      taken_sync <= {taken_sync[0], taken};
      if (beat_seen) begin
        quiet <= '0;
        armed <= 1'b1;
      end else if (quiet != QUIET_LIMIT) begin
        quiet <= quiet + 4'd1;
      end
      if (taken_sync[1])                                            stalled <= 1'b0;
      else if (armed && !beat_seen && quiet == QUIET_LIMIT - 4'd1) stalled <= 1'b1;
    end
  end

  // HANDSHAKE, CLK_CTRL DOMAIN
  // taken echoes the synchronised flag one cycle late, so stalled is released only after the
  // sequencer has gated the outputs on its own.
  logic [1:0] stalled_sync;

  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
    if (!rst_ctrl_n) begin
      stalled_sync <= '0;
      taken        <= 1'b0;
    end else begin
      stalled_sync <= {stalled_sync[0], stalled};
      taken        <= stalled_sync[1];
    end
  end

  assign stall_event = stalled_sync[1] && !taken;

endmodule
