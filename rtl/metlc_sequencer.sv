// Start-up sequencer: bias wait, band search, gain calibration, lock and loss of lock.
module metlc_sequencer (
  input  logic        clk_ctrl,
  input  logic        rst_n,

  // REGISTERS
  input  logic        start,
  input  logic        preset_start,
  input  logic        auto_restart,
  input  logic        out5g_enable,
  input  logic        out2g5_enable,
  input  logic        band_override,
  input  logic [3:0]  band_setting,
  input  logic        pump_override,
  input  logic [4:0]  pump_setting,
  input  logic [3:0]  search_log2,
  input  logic [3:0]  cal_log2,

  // FREQUENCY COUNTER
  output logic        measure_start,
  output logic        measure_cancel,
  output logic [3:0]  measure_log2,
  input  logic        measure_done,
  input  logic signed [19:0] measure_error,  // sixteenths of a count
  input  logic        measure_silent,
  input  logic        measure_gapped,

  // REFERENCE WATCHDOG
  input  logic        reference_stall,

  // LOCK DETECTOR
  output logic        detect_enable,
  output logic [3:0]  detect_log2,
  input  logic        detect_locked,
  input  logic        detect_slip,

  // GAIN CALIBRATION
  output logic        cal_start,
  output logic signed [19:0] up_error,
  output logic signed [19:0] mid_error,
  output logic signed [19:0] down_error,
  input  logic        cal_done,
  input  logic        cal_fault,
  input  logic [4:0]  cal_code,
  output logic [3:0]  cal_window_log2,

  // OUTPUTS
  output logic        pfd_enable,
  output logic [1:0]  force_mode,
  output logic [4:0]  icp,
  output logic [3:0]  band,
  output logic        out5g_en,
  output logic        out2g5_en,
  output logic        lock,
  output logic        cal_fail,
  output logic        osc_fail,
  output logic        lock_lost,
  output logic        busy,
  output logic        started        // a start or preset start since reset
);

  // 80 and 16 cycles of clk_ctrl are 1.02 us and 0.20 us at 78.125 MHz. Eight attempts wait
  // about 17 us for a silent oscillator.
  localparam logic [6:0] BIAS_CYCLES   = 7'd80;
  localparam logic [6:0] SETTLE_CYCLES = 7'd16;
  localparam logic [4:0] TEST_CODE     = 5'd3;
  localparam logic [3:0] SEARCH_START  = 4'b1000;
  localparam logic [2:0] LAST_ATTEMPT  = 3'd7;

  localparam logic [1:0] FORCE_NONE = 2'b00;
  localparam logic [1:0] FORCE_VMID = 2'b01;
  localparam logic [1:0] FORCE_UP   = 2'b10;
  localparam logic [1:0] FORCE_DOWN = 2'b11;

  typedef enum logic [3:0] {
    IDLE, BIAS, SETTLE, COUNT, COMPUTE, LOCKING, LOCKED, LOST, FAILED, SILENT
  } state_t;

  typedef enum logic [2:0] {
    STEP_SEARCH, STEP_NEIGHBOUR, STEP_UP, STEP_DOWN, STEP_MID
  } step_t;

  state_t             state;
  step_t              step;
  logic [6:0]         timer;
  logic [1:0]         search_bit;
  logic [2:0]         attempt;
  logic [3:0]         kept_band;      // band of the last search count
  logic signed [19:0] kept_error;     // first search count, then the last
  logic               band_stepped;

  // SETTINGS OF THE START
  // Taken from the registers on each start write and kept through its retries and restarts.
  logic               preset_run;
  logic               run_band_override;
  logic [3:0]         run_band_setting;
  logic               run_pump_override;
  logic [4:0]         run_pump_setting;
  logic [3:0]         search_window;  // log2
  logic [3:0]         cal_window;

  // WINDOWS
  assign measure_log2    = step == STEP_SEARCH || step == STEP_NEIGHBOUR ? search_window : cal_window;
  assign detect_log2     = search_window;
  assign cal_window_log2 = cal_window;

  // SEARCH DECISIONS
  // Frequency falls as the band code rises, so a count above the target keeps the bit.
  logic       keep_bit;
  logic [3:0] band_cleared;
  logic [3:0] next_bit;

  assign keep_bit     = measure_error > 0;
  assign band_cleared = band & ~(4'b0001 << search_bit);
  assign next_bit     = 4'b0001 << (search_bit - 2'd1);

  // NEIGHBOUR DECISION
  logic [19:0] kept_distance;
  logic [19:0] measured_distance;
  logic        neighbour_nearer;

  assign kept_distance     = kept_error < 0 ? 20'(-kept_error) : 20'(kept_error);
  assign measured_distance = measure_error < 0 ? 20'(-measure_error) : 20'(measure_error);
  assign neighbour_nearer  = measured_distance < kept_distance;

  // BRACKET DECISION
  // Taken on the down count as it arrives, with the up count already held.
  logic bracketed;
  logic too_fast;
  logic too_slow;
  logic may_step;

  assign bracketed = measure_error <= 0 && up_error >= 0;
  assign too_fast  = measure_error > 0 && up_error > 0;
  assign too_slow  = measure_error < 0 && up_error < 0;
  assign may_step  = !run_band_override && !band_stepped;

  // OSCILLATOR CHECKS
  // Band 8 to 4 or 12 moves the count by 2.9 to 4.4% over the corners and references, so the
  // second search count must move from the first by 1/64 to under 1/16 of the count (W to 4 W
  // sixteenths), down for band 12 and up for band 4. A CML divider running free with no
  // oscillator gives a count in range but no move. With the search skipped, the up count must
  // lie at least 1/256 of the count above the down count instead. Both bounds are powers of
  // two, so each is a mask on the move.
  logic               pump_check;
  logic signed [19:0] move_from;
  logic signed [19:0] move_to;
  logic signed [19:0] move;
  logic [3:0]         move_log2;   // least move in sixteenths, log2
  logic [19:0]        move_high;   // bits of the least move and above
  logic               moved;
  logic               doubtful;

  assign pump_check = step == STEP_DOWN;
  assign move_from  = pump_check ? up_error : band[3] ? kept_error : measure_error;
  assign move_to    = pump_check || band[3] ? measure_error : kept_error;
  assign move       = move_from - move_to;
  assign move_log2  = pump_check ? cal_window - 4'd2 : search_window;
  assign move_high  = 20'hFFFFF << move_log2;
  assign moved      = !move[19] && |(move & move_high) && (pump_check || !(|(move & (move_high << 2))));

  assign doubtful = measure_silent
                 || (step == STEP_SEARCH && search_bit == 2'd2 && !moved)
                 || (step == STEP_DOWN && run_band_override && !moved);

  // EVENTS
  // A silent or doubtful count goes back to the bias wait, and after the last attempt the start
  // ends in osc_fail. A reference stall inside a start, or a count with a reference gap, restarts
  // the start without using an attempt, because a gap within a count window moves the count by
  // 1.25 counts a nanosecond.
  logic in_start;
  logic counted;
  logic retry;
  logic give_up;
  logic rerun;
  logic loss;
  logic relaunch;

  assign in_start = state == BIAS || state == SETTLE || state == COUNT || state == COMPUTE
                 || state == LOCKING;
  assign counted  = state == COUNT && measure_done;
  assign retry    = counted && !measure_gapped && doubtful && attempt != LAST_ATTEMPT;
  assign give_up  = counted && !measure_gapped && doubtful && attempt == LAST_ATTEMPT;
  assign rerun    = (reference_stall && in_start) || (counted && measure_gapped);
  assign loss     = state == LOCKED && (detect_slip || reference_stall);
  assign relaunch = retry || (rerun && !preset_run) || (loss && auto_restart);

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      step              <= STEP_SEARCH;
      timer             <= '0;
      search_bit        <= '0;
      attempt           <= '0;
      kept_band         <= '0;
      kept_error        <= '0;
      band_stepped      <= 1'b0;
      preset_run        <= 1'b0;
      run_band_override <= 1'b0;
      run_band_setting  <= '0;
      run_pump_override <= 1'b0;
      run_pump_setting  <= 5'd16;
      search_window     <= 4'd8;
      cal_window        <= 4'd9;
      up_error          <= '0;
      mid_error         <= '0;
      down_error        <= '0;
      measure_start     <= 1'b0;
      measure_cancel    <= 1'b0;
      cal_start         <= 1'b0;
      detect_enable     <= 1'b0;
      pfd_enable        <= 1'b0;
      force_mode        <= FORCE_NONE;
      icp               <= 5'd16;
      band              <= 4'd0;
      out5g_en          <= 1'b0;
      out2g5_en         <= 1'b0;
      lock              <= 1'b0;
      cal_fail          <= 1'b0;
      osc_fail          <= 1'b0;
      lock_lost         <= 1'b0;
      busy              <= 1'b0;
      started           <= 1'b0;
    end else begin
      measure_start  <= 1'b0;
      measure_cancel <= 1'b0;
      cal_start      <= 1'b0;

      // START WRITE
      if (start || preset_start) begin
        preset_run        <= !start;
        run_band_override <= band_override;
        run_band_setting  <= band_setting;
        run_pump_override <= pump_override;
        run_pump_setting  <= pump_setting;
        search_window     <= search_log2;
        cal_window        <= cal_log2;
        attempt           <= '0;
        started           <= 1'b1;
        lock_lost         <= 1'b0;
        cal_fail          <= 1'b0;
        osc_fail          <= 1'b0;
      end else if (retry) begin
        attempt <= attempt + 3'd1;
      end else if (loss) begin
        attempt   <= '0;
        lock_lost <= 1'b1;
      end

      if (start || (!preset_start && relaunch)) begin
        // BIAS WAIT
        state          <= BIAS;
        timer          <= BIAS_CYCLES - 7'd1;
        step           <= STEP_SEARCH;
        band_stepped   <= 1'b0;
        busy           <= 1'b1;
        lock           <= 1'b0;
        out5g_en       <= 1'b0;
        out2g5_en      <= 1'b0;
        detect_enable  <= 1'b0;
        pfd_enable     <= 1'b0;
        force_mode     <= FORCE_VMID;
        measure_cancel <= 1'b1;
        if (start) begin
          icp  <= pump_setting;
          band <= band_override ? band_setting : SEARCH_START;
        end else begin
          icp  <= run_pump_setting;
          band <= run_band_override ? run_band_setting : SEARCH_START;
        end
      end else if (preset_start || rerun) begin
        // PRESET START, OR ITS RESTART AFTER A STALL
        state         <= LOCKING;
        busy          <= 1'b1;
        lock          <= 1'b0;
        out5g_en      <= 1'b0;
        out2g5_en     <= 1'b0;
        detect_enable <= 1'b0;
        pfd_enable    <= 1'b1;
        force_mode    <= FORCE_NONE;
        if (preset_start) begin
          icp  <= pump_setting;
          band <= band_setting;
        end
      end else if (give_up) begin
        // NO OSCILLATOR
        state      <= SILENT;
        osc_fail   <= 1'b1;
        busy       <= 1'b0;
        pfd_enable <= 1'b0;
        force_mode <= FORCE_VMID;
      end else if (loss) begin
        // LOSS OF LOCK WITHOUT AUTO RESTART
        state         <= LOST;
        lock          <= 1'b0;
        out5g_en      <= 1'b0;
        out2g5_en     <= 1'b0;
        detect_enable <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            band <= band_setting;
            icp  <= pump_setting;
          end

          BIAS: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else if (run_band_override) begin
              step       <= STEP_UP;
              force_mode <= FORCE_UP;
              icp        <= TEST_CODE;
              state      <= SETTLE;
              timer      <= SETTLE_CYCLES - 7'd1;
            end else begin
              step       <= STEP_SEARCH;
              search_bit <= 2'd3;
              state      <= SETTLE;
              timer      <= SETTLE_CYCLES - 7'd1;
            end
          end

          SETTLE: begin
            if (timer != 7'd0) begin
              timer <= timer - 7'd1;
            end else begin
              measure_start <= 1'b1;
              state         <= COUNT;
            end
          end

          COUNT: begin
            if (measure_done) begin
              state <= SETTLE;
              timer <= SETTLE_CYCLES - 7'd1;
              case (step)
                // BAND SEARCH
                STEP_SEARCH: begin
                  if (search_bit == 2'd3) kept_error <= measure_error;
                  if (search_bit != 2'd0) begin
                    band       <= (keep_bit ? band : band_cleared) | next_bit;
                    search_bit <= search_bit - 2'd1;
                  end else begin
                    kept_band  <= band;
                    kept_error <= measure_error;
                    if (!keep_bit) begin
                      step <= STEP_NEIGHBOUR;
                      band <= band_cleared;
                    end else if (band != 4'd15) begin
                      step <= STEP_NEIGHBOUR;
                      band <= band + 4'd1;
                    end else begin
                      step       <= STEP_UP;
                      force_mode <= FORCE_UP;
                      icp        <= TEST_CODE;
                    end
                  end
                end

                // NEIGHBOUR, THE NEARER BAND IS KEPT
                STEP_NEIGHBOUR: begin
                  if (!neighbour_nearer) band <= kept_band;
                  step       <= STEP_UP;
                  force_mode <= FORCE_UP;
                  icp        <= TEST_CODE;
                end

                // GAIN CALIBRATION COUNTS
                STEP_UP: begin
                  up_error   <= measure_error;
                  step       <= STEP_DOWN;
                  force_mode <= FORCE_DOWN;
                end

                STEP_DOWN: begin
                  down_error <= measure_error;
                  if (bracketed && run_pump_override) begin
                    state      <= LOCKING;
                    icp        <= run_pump_setting;
                    force_mode <= FORCE_NONE;
                    pfd_enable <= 1'b1;
                  end else if (bracketed) begin
                    step       <= STEP_MID;
                    force_mode <= FORCE_VMID;
                  end else if (too_fast && may_step && band != 4'd15) begin
                    band         <= band + 4'd1;
                    band_stepped <= 1'b1;
                    step         <= STEP_UP;
                    force_mode   <= FORCE_UP;
                  end else if (too_slow && may_step && band != 4'd0) begin
                    band         <= band - 4'd1;
                    band_stepped <= 1'b1;
                    step         <= STEP_UP;
                    force_mode   <= FORCE_UP;
                  end else begin
                    state      <= FAILED;
                    cal_fail   <= 1'b1;
                    busy       <= 1'b0;
                    force_mode <= FORCE_VMID;
                  end
                end

                STEP_MID: begin
                  mid_error <= measure_error;
                  cal_start <= 1'b1;
                  state     <= COMPUTE;
                end

                default: state <= IDLE;
              endcase
            end
          end

          COMPUTE: begin
            if (cal_done && cal_fault) begin
              state    <= FAILED;
              cal_fail <= 1'b1;
              busy     <= 1'b0;
            end else if (cal_done) begin
              state      <= LOCKING;
              icp        <= cal_code;
              force_mode <= FORCE_NONE;
              pfd_enable <= 1'b1;
            end
          end

          // LOCK DETECTION
          // The detector is held clear for one cycle after every start, so a lock from before
          // the start is never taken.
          LOCKING: begin
            detect_enable <= 1'b1;
            if (detect_enable && detect_locked) begin
              state     <= LOCKED;
              lock      <= 1'b1;
              busy      <= 1'b0;
              out5g_en  <= out5g_enable;
              out2g5_en <= out2g5_enable;
            end
          end

          LOCKED: begin
            out5g_en  <= out5g_enable;
            out2g5_en <= out2g5_enable;
          end

          // LOST: the loop runs on with the outputs off until the next start
          LOST: ;

          // FAILED AND SILENT: the PFD stays off and the filter at vmid until the next start
          FAILED, SILENT: begin
            pfd_enable <= 1'b0;
            force_mode <= FORCE_VMID;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
