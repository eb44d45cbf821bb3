// Second-order loop filter, integrated exactly between pump events.
`timescale 1ps/1fs
module metlc_filter (
  input  real i_in,     // pump current into vctrl
  input  real g_out,    // force buffer on vctrl
  input  real g_vc1,    // force buffer on vc1
  input  real v_force,
  output real vctrl,
  output real vc1,
  output int  samples   // counts every update of vctrl
);

  real r1   = 14.5e3;
  real c1   = 16e-12;
  real c2   = 0.64e-12;
  real vmid = 0.575;
  real step = 1e-12;
  real rail = 1.2;      // the pump cannot drive either node past its supply
  int  ticks = 0;

  // STATE, AND INPUTS HELD SINCE THE LAST EVENT
  real v = 0.575, v1 = 0.575, t_last = 0.0;
  real i_held = 0.0, g_out_held = 0.0, g_vc1_held = 0.0, v_force_held = 0.575;

  initial begin
    void'($value$plusargs("r1=%g", r1));
    void'($value$plusargs("c1=%g", c1));
    void'($value$plusargs("c2=%g", c2));
    void'($value$plusargs("vmid=%g", vmid));
    void'($value$plusargs("step=%g", step));
    v = vmid;
    v1 = vmid;
    samples = 0;
    forever begin
      #(step * 1e12);
      ticks++;
    end
  end

  // NODE EQUATIONS
  //   C2 dv/dt  = i + g_out (v_force - v) - (v - v1) / R1
  //   C1 dv1/dt = (v - v1) / R1 + g_vc1 (v_force - v1)
  // that is x' = A x + b with x = (v, v1), held constant between events. The two
  // eigenvalues are real and distinct, and
  //   x(t + h) = E x(t) + G b,
  //   E = (exp(l1 h) (A - l2) - exp(l2 h) (A - l1)) / (l1 - l2),
  //   G = (g(l1) (A - l2) - g(l2) (A - l1)) / (l1 - l2),  g(l) = (exp(l h) - 1) / l.
  function automatic real integral(real l, real h);
    if (l * h > -1e-6 && l * h < 1e-6) return h * (1.0 + 0.5 * l * h);
    return ($exp(l * h) - 1.0) / l;
  endfunction

  // State at instant t from the last update, with the inputs held since.
  task automatic state_at(real t, output real v_at, output real v1_at);
    real h, a11, a12, a21, a22, b1, b2, half_trace, root, l1, l2;
    real e1, e2, s1, s2, m11, m12, m21, m22, n11, n12, n21, n22;
    h = t - t_last;
    v_at = v;
    v1_at = v1;
    if (h <= 0.0) return;
    a11 = -(1.0 / r1 + g_out_held) / c2;
    a12 = 1.0 / (r1 * c2);
    a21 = 1.0 / (r1 * c1);
    a22 = -(1.0 / r1 + g_vc1_held) / c1;
    b1 = (i_held + g_out_held * v_force_held) / c2;
    b2 = g_vc1_held * v_force_held / c1;

    half_trace = 0.5 * (a11 + a22);
    root = $sqrt(0.25 * (a11 - a22) * (a11 - a22) + a12 * a21);
    l1 = half_trace + root;
    l2 = half_trace - root;

    // (A - l2) and (A - l1)
    m11 = a11 - l2;  m12 = a12;  m21 = a21;  m22 = a22 - l2;
    n11 = a11 - l1;  n12 = a12;  n21 = a21;  n22 = a22 - l1;
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);
    s1 = integral(l1, h);
    s2 = integral(l2, h);

    v_at  = ((e1 * m11 - e2 * n11) * v + (e1 * m12 - e2 * n12) * v1
            + (s1 * m11 - s2 * n11) * b1 + (s1 * m12 - s2 * n12) * b2) / (l1 - l2);
    v1_at = ((e1 * m21 - e2 * n21) * v + (e1 * m22 - e2 * n22) * v1
            + (s1 * m21 - s2 * n21) * b1 + (s1 * m22 - s2 * n22) * b2) / (l1 - l2);
    v_at  = v_at  < 0.0 ? 0.0 : v_at  > rail ? rail : v_at;
    v1_at = v1_at < 0.0 ? 0.0 : v1_at > rail ? rail : v1_at;
  endtask

  function automatic real seconds();
    // $realtime goes through a variable, as a product of it is rounded to whole time units.
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  task automatic advance();
    real t, v_new, v1_new;
    t = seconds();
    if (t > t_last) begin
      state_at(t, v_new, v1_new);
      v = v_new;
      v1 = v1_new;
      t_last = t;
    end
    publish();
  endtask

  // Both nodes at the present instant, between updates.
  task automatic nodes(output real v_now, output real v1_now);
    state_at(seconds(), v_now, v1_now);
  endtask

  task automatic publish();
    vctrl = v;
    vc1 = v1;
    samples = samples + 1;
  endtask

  // Start from a given state, as a preset start of the transistor loop does.
  bit  preset_pending = 1'b0;
  real v_preset = 0.575, v1_preset = 0.575;
  int  requests = 0;

  task automatic preset(real v_start, real v1_start);
    preset_pending = 1'b1;
    v_preset = v_start;
    v1_preset = v1_start;
    requests++;
  endtask

  // UPDATES
  // At every time step, pump event and preset the state is brought up to now with the
  // inputs held since the last update, and the new inputs are then held.
  initial forever begin
    advance();
    i_held = i_in;
    g_out_held = g_out;
    g_vc1_held = g_vc1;
    v_force_held = v_force;
    if (preset_pending) begin
      v = v_preset;
      v1 = v1_preset;
      preset_pending = 1'b0;
      publish();
    end
    @(ticks or i_in or g_out or g_vc1 or v_force or requests);
  end

endmodule
