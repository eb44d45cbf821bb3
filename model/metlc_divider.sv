// Divider chain from the oscillator phase: fvco/8 Gray state, fdiv at the PFD and at the counter.
`timescale 1ps/1fs
module metlc_divider (
  input  real        t0,
  input  real        theta0,
  input  real        f0,
  input  real        t1,
  input  real        theta1,
  input  real        f1,
  input  int         intervals,
  output logic [1:0] q,          // Gray state at the logic
  output logic       fdiv,       // at the PFD
  output logic       fdiv_count  // at the counter's flip-flops
);

  // Each delay counts from the oscillator phase crossing that makes the fvco/8 edge.
  real t_fdiv  = 200e-12;
  real t_q     = 200e-12;
  real t_count = 300e-12;

  longint edges = 0;   // fvco/8 edges so far
  real frame = 0.0;    // oscillator phase of edge 0, cycles
  int late = 0;        // edges found after their output time had passed

  initial begin
    q = 2'b00;
    fdiv = 1'b1;
    fdiv_count = 1'b1;
    void'($value$plusargs("t_fdiv=%g", t_fdiv));
    void'($value$plusargs("t_q=%g", t_q));
    void'($value$plusargs("t_count=%g", t_count));
  end

  // EDGE TIME WITHIN AN INTERVAL
  // The phase is the cubic through both ends with the frequency as its slope;
  // Newton's method finds where it reaches the edge's phase.
  function automatic real crossing(real target);
    real h, u, p, slope, d0, d1;
    h = t1 - t0;
    d0 = f0 * h;
    d1 = f1 * h;
    u = (target - theta0) / (theta1 - theta0);
    for (int i = 0; i < 8; i++) begin
      p = theta0 * (2*u*u*u - 3*u*u + 1) + d0 * (u*u*u - 2*u*u + u)
        + theta1 * (-2*u*u*u + 3*u*u) + d1 * (u*u*u - u*u);
      slope = theta0 * (6*u*u - 6*u) + d0 * (3*u*u - 4*u + 1)
            + theta1 * (-6*u*u + 6*u) + d1 * (3*u*u - 2*u);
      if (slope > 0.0) u = u - (p - target) / slope;
      u = u < 0.0 ? 0.0 : u > 1.0 ? 1.0 : u;
    end
    return t0 + u * h;
  endfunction

  // OUTPUTS OF ONE FVCO/8 EDGE
  // q steps 00, 01, 11, 10. fdiv is q[1] inverted, so it rises as q enters 00.
  task automatic emit(longint index, real t);
    real now;
    logic [1:0] state;
    // $realtime goes through a variable, as a product of it is rounded to whole time units.
    now = $realtime;
    now = now * 1e-12;
    state = 2'(index);
    if (t + t_q < now || t + t_fdiv < now) late++;
    fork
      #((t + t_q - now) * 1e12) q = {state[1], state[1] ^ state[0]};
    join_none
    if (state == 2'd0) fork
      #((t + t_fdiv - now) * 1e12) fdiv = 1'b1;
      #((t + t_fdiv + t_count - now) * 1e12) fdiv_count = 1'b1;
    join_none
    if (state == 2'd2) fork
      #((t + t_fdiv - now) * 1e12) fdiv = 1'b0;
      #((t + t_fdiv + t_count - now) * 1e12) fdiv_count = 1'b0;
    join_none
  endtask

  initial forever begin
    @(intervals);
    while (frame + 8.0 * (edges + 1) <= theta1) begin
      edges++;
      emit(edges, crossing(frame + 8.0 * edges));
    end
  end

  // BENCH CONTROLS
  // Miss 32 oscillator cycles, as a divider that skips one fdiv period.
  task automatic swallow();
    frame = frame + 32.0;
  endtask

  // Move the next rising fdiv edge at the PFD to instant, predicted at the present
  // frequency. If the states in between no longer fit, the Gray state jumps to 00.
  task automatic align(real instant);
    real target;
    longint next;
    target = theta1 + f1 * (instant - t_fdiv - t1);
    next = edges + 1;
    while (next % 4 != 0) next++;
    if (target - 8.0 * (next - edges - 1) <= theta1) edges = next - 1;
    frame = target - 8.0 * next;
  endtask

endmodule
