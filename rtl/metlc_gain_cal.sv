// Pump code from the slope at the target of a parabola through three calibration counts.
module metlc_gain_cal (
  input  logic        clk_ctrl,
  input  logic        rst_n,
  input  logic        start,
  input  logic signed [19:0] up_error,    // count minus 4 W in sixteenths, force 10
  input  logic signed [19:0] mid_error,   // force 01
  input  logic signed [19:0] down_error,  // force 11
  input  logic [3:0]  window_log2,        // calibration window in reference cycles, 6 to 12
  output logic        done,
  output logic        fault,
  output logic [4:0]  code
);

  // The three counts sit at x = +1, 0 and -1 test steps (Icp R1 at the test code). With
  // a = up + down - 2 mid, b = up - down and c = mid, twice the count error is a x^2 + b x + 2 c.
  // We bisect for its zero on a grid of 1/512 of a step, P(X) = a X^2 + 512 b X + 2^19 c with
  // x = X / 512, and carry P and S = dP/dX = 2 a X + 512 b along. Each move of X is a power of
  // two, so P and S are kept scaled by that power and every update is shifts and adds.
  localparam logic [3:0] BISECT_STEPS = 4'd9;
  localparam logic [3:0] DIVIDE_STEPS = 4'd7;

  // code = 3 W 2 pi 32 / (8 125 s), where s = S / 2^14 is the slope in counts a test step (the
  // counts come in sixteenths) and W is 2^L reference cycles. Twice the numerator is
  // 1264972 2^(L-6), as 1264972 is 2^21 3 2 pi 32 / 1000.
  localparam logic [26:0] NUMERATOR_TWICE = 27'd1264972;

  typedef enum logic [1:0] {IDLE, BISECT, DIVIDE, FINISH} state_t;

  state_t             state;
  logic [3:0]         step;
  logic signed [17:0] curvature;  // a
  logic signed [28:0] slope;      // S, scaled
  logic signed [37:0] value;      // P, scaled, then the division's remainder
  logic [6:0]         quotient;

  // INPUT RANGE
  // A count 2048 or more from the target gives no code in range, and the datapath holds 16 bits.
  logic inputs_in_range;

  assign inputs_in_range = up_error[19:15]   == {5{up_error[15]}}
                        && mid_error[19:15]  == {5{mid_error[15]}}
                        && down_error[19:15] == {5{down_error[15]}};

  // SHARED STEP
  // Bisection: P' = 4 P -+ 2 S + a, moving X down while P is above zero.
  // Division (non-restoring, remainder doubled each step): R' = 2 R -+ 2^7 S while R is not below zero.
  // Both are one add with a conditional inversion and a carry in.
  logic               bisecting;
  logic               subtract;
  logic signed [37:0] shifted;
  logic signed [37:0] addend;
  logic signed [37:0] value_next;
  logic signed [28:0] slope_next;

  assign bisecting  = state == BISECT;
  assign subtract   = !value[37] && (value != '0 || !bisecting);
  assign shifted    = bisecting ? value <<< 2 : value <<< 1;
  assign addend     = bisecting ? 38'(slope) <<< 1 : 38'(slope) <<< 7;
  assign value_next = shifted + (addend ^ {38{subtract}}) + (bisecting ? 38'(curvature) : '0)
                    + 38'(subtract);
  assign slope_next = (slope <<< 1) + ((29'(curvature) <<< 1) ^ {29{subtract}}) + 29'(subtract);

  // ROUNDED CODE
  // The quotient is floor(2 N / S), so its top bit means a code of 32 or more.
  logic [6:0] rounded;

  assign rounded = (quotient + 7'd1) >> 1;

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      step      <= '0;
      curvature <= '0;
      slope     <= '0;
      value     <= '0;
      quotient  <= '0;
      done      <= 1'b0;
      fault     <= 1'b0;
      code      <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (start && inputs_in_range) begin
            curvature <= 18'(up_error + down_error - (mid_error <<< 1));
            slope     <= 29'(up_error - down_error);
            value     <= 38'(mid_error) <<< 1;
            step      <= '0;
            state     <= BISECT;
          end else if (start) begin
            done  <= 1'b1;
            fault <= 1'b1;
            code  <= '0;
          end
        end

        BISECT: begin
          value <= value_next;
          slope <= slope_next;
          step  <= step + 4'd1;
          if (step == BISECT_STEPS - 4'd1) begin
            state <= DIVIDE;
            step  <= '0;
            value <= 38'(NUMERATOR_TWICE << (window_log2 - 4'd6));
          end
        end

        DIVIDE: begin
          // a slope of zero or below has no code
          if (slope <= 0) begin
            state <= IDLE;
            done  <= 1'b1;
            fault <= 1'b1;
            code  <= '0;
          end else begin
            value    <= value_next;
            quotient <= {quotient[5:0], !value_next[37]};
            step     <= step + 4'd1;
            if (step == DIVIDE_STEPS - 4'd1) state <= FINISH;
          end
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
          fault <= quotient[6] || rounded == 7'd0 || rounded > 7'd31;
          code  <= rounded[4:0];
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
