// Frequency counter in fvco/8 counts, with the coherent phase used by lock detection.
module metlc_freq_counter (
  input  logic        clk_ctrl,
  input  logic        rst_ctrl_n,
  input  logic        fdiv,
  input  logic        rst_fdiv_n,
  input  logic [1:0]  q,
  input  logic [3:0]  window_log2,           // reference cycles, 6 to 12
  input  logic        measure_start,
  input  logic        measure_cancel,
  output logic        measure_done,
  output logic signed [19:0] measure_error,  // count minus 4 W, in sixteenths
  output logic        measure_silent,        // fdiv stopped or absent within the window
  output logic        measure_gapped,        // the reference paused within the window
  output logic [15:0] phase                  // count minus 16 a clk_ctrl cycle
);

  // UPPER COUNT, FDIV DOMAIN
  logic [13:0] upper_rise;
  logic [13:0] upper_fall;

  always_ff @(posedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) upper_rise <= '0;
    else             upper_rise <= upper_rise + 14'd1;
  end

  always_ff @(negedge fdiv or negedge rst_fdiv_n) begin
    if (!rst_fdiv_n) upper_fall <= '0;
    else             upper_fall <= upper_rise;
  end

  // SAMPLING ON CLK_CTRL
  logic [1:0]  q_meta, q_sync;
  logic [13:0] rise_meta, rise_sync;
  logic [13:0] fall_meta, fall_sync;

  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
    if (!rst_ctrl_n) begin
      q_meta    <= '0;
      rise_meta <= '0;
      fall_meta <= '0;
      q_sync    <= '0;
      rise_sync <= '0;
      fall_sync <= '0;
    end else begin
      q_meta    <= q;
      rise_meta <= upper_rise;
      fall_meta <= upper_fall;
      q_sync    <= q_meta;
      rise_sync <= rise_meta;
      fall_sync <= fall_meta;
    end
  end

  // COPY SELECTION
  // In div4_tspc fdiv is n0 through two inverters and q[1] is n0 through one, so fdiv rises as q
  // goes from 10 to 00 and falls as it goes from 01 to 11. The rise copy thus changes as q enters
  // 00 and the fall copy as q enters 11. We read the rise copy while q[0] is 1 (01, 11) and the
  // fall copy while q[0] is 0 (10, 00). The copy read then last changed at least a quarter fdiv
  // period before that state began and next changes at least a quarter period after it ends, so a
  // sample on either side of a q edge finds it settled, and the count is off by one at most for
  // any skew under a quarter period between q and fdiv at the logic. In 00 the fall copy still
  // holds the last period's count, hence the increment.
  logic [13:0] upper;
  logic [15:0] count;

  assign upper = q_sync[0] ? rise_sync : q_sync[1] ? fall_sync : fall_sync + 14'd1;

  assign count = {upper, q_sync[1], q_sync[1] ^ q_sync[0]};

  // COHERENT PHASE
  logic [11:0] reference_ticks;

  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
    if (!rst_ctrl_n) begin
      reference_ticks <= '0;
      phase           <= '0;
    end else begin
      reference_ticks <= reference_ticks + 12'd1;
      phase           <= count - {reference_ticks, 4'b0000};
    end
  end

  // CYCLE CHECKS
  // A clk_ctrl cycle adds 16 counts, and 14 to 18 at any band. One that adds fewer than 8 means
  // that fdiv stopped, never started or left its reset within the window. One that adds more
  // than 24 means that the reference paused for over 6 ns, which the watchdog does not see
  // below about 13 ns. Either window is no reading.
  logic [15:0]        phase_last;
  logic signed [15:0] advance;     // count of the last cycle less 16
  logic               quiet_cycle;
  logic               long_cycle;

  assign advance     = phase - phase_last;
  assign quiet_cycle = advance < -16'sd8;
  assign long_cycle  = advance > 16'sd8;

  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
    if (!rst_ctrl_n) phase_last <= '0;
    else             phase_last <= phase;
  end

  // WINDOW
  // A window of W reference cycles holds N = W/4 samples of the phase, which moves by the count's
  // excess over 4 W in that time. We take the excess as 4 (B - A) / N, with A and B the sums of the
  // phase over the first and second half of the window. Once the phase moves through a few counts
  // in a window, as in every calibration count, this resolves about a tenth of a count where the
  // two end samples alone resolve one.
  logic               running;
  logic               finishing;
  logic               silent;
  logic               gapped;
  logic [9:0]         timer;
  logic [9:0]         timer_last;
  logic [15:0]        anchor;
  logic signed [15:0] delta;
  logic signed [25:0] halves;      // B - A
  logic [3:0]         samples_log2;

  assign samples_log2 = window_log2 - 4'd2;
  assign timer_last   = 10'((11'd1 << samples_log2) - 11'd1);
  assign delta        = phase - anchor;

  always_ff @(posedge clk_ctrl or negedge rst_ctrl_n) begin
    if (!rst_ctrl_n) begin
      running        <= 1'b0;
      finishing      <= 1'b0;
      silent         <= 1'b0;
      gapped         <= 1'b0;
      timer          <= '0;
      anchor         <= '0;
      halves         <= '0;
      measure_done   <= 1'b0;
      measure_error  <= '0;
      measure_silent <= 1'b0;
      measure_gapped <= 1'b0;
    end else begin
      measure_done <= 1'b0;
      finishing    <= 1'b0;
      if (measure_cancel) begin
        running <= 1'b0;
      end else if (measure_start) begin
        running <= 1'b1;
        silent  <= 1'b0;
        gapped  <= 1'b0;
        timer   <= '0;
        anchor  <= phase;
        halves  <= '0;
      end else if (running) begin
        if (timer <= timer_last >> 1) halves <= halves - 26'(delta);
        else                          halves <= halves + 26'(delta);
        if (quiet_cycle) silent <= 1'b1;
        if (long_cycle)  gapped <= 1'b1;
        if (timer == timer_last) begin
          running   <= 1'b0;
          finishing <= 1'b1;
        end else begin
          timer <= timer + 10'd1;
        end
      end else if (finishing) begin
        measure_done   <= 1'b1;
        measure_error  <= 20'((32'(halves) <<< 6) >>> samples_log2);
        measure_silent <= silent;
        measure_gapped <= gapped;
      end
    end
  end

endmodule
