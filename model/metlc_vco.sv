// Current-controlled LC oscillator behind the tail-gate pole, as a phase integrator.
`timescale 1ps/1fs
module metlc_vco (
  input  real        vctrl,
  input  int         samples,    // vctrl updates from the filter
  input  logic [3:0] band,
  output real        t0,         // last interval: start time, s
  output real        theta0,     // phase at t0, cycles
  output real        f0,         // frequency just after t0, Hz
  output real        t1,
  output real        theta1,
  output real        f1,
  output int         intervals,
  output real        v_tail      // control voltage after the tail pole
);

  real vmid     = 0.575;
  real tau_tail = 1.755e-9;
  real a[4] = '{8.181561e-21, -1.070553e-21, 9.082943e-22, 1.762238e-21};
  real b[4] = '{2.508574e-22, -3.282455e-23, 2.784950e-23, 5.403255e-23};
  real c[16] = '{16{1.0}};  // factor of each band on the line in the band code

  // Tuning holds beyond this distance from vmid, where the fit has no points.
  real reach = 0.5;

  // BENCH CONTROLS
  real shift = 0.0;          // added to the frequency, Hz
  bit  held = 1'b0;          // frequency stuck at held_frequency
  real held_frequency = 0.0;

  real t_last = 0.0, v_last = 0.575, theta = 0.0;
  logic [3:0] band_now = 4'd0;

  initial begin
    void'($value$plusargs("vmid=%g", vmid));
    void'($value$plusargs("tau_tail=%g", tau_tail));
    void'($value$plusargs("osc_a0=%g", a[0]));
    void'($value$plusargs("osc_a1=%g", a[1]));
    void'($value$plusargs("osc_a2=%g", a[2]));
    void'($value$plusargs("osc_a3=%g", a[3]));
    void'($value$plusargs("osc_b0=%g", b[0]));
    void'($value$plusargs("osc_b1=%g", b[1]));
    void'($value$plusargs("osc_b2=%g", b[2]));
    void'($value$plusargs("osc_b3=%g", b[3]));
    for (int k = 0; k < 16; k++) void'($value$plusargs($sformatf("osc_c%0d=%%g", k), c[k]));
    v_last = vmid;
    v_tail = vmid;
    intervals = 0;
  end

  // TUNING
  //   1/f^2 = c_band sum_i (a_i + b_i band) (v - vmid)^i
  function automatic real inverse_square(int code, real v);
    real x, s;
    x = v - vmid;
    x = x < -reach ? -reach : x > reach ? reach : x;
    s = 0.0;
    for (int i = 3; i >= 0; i--) s = s * x + a[i] + b[i] * code;
    return c[code] * s;
  endfunction

  function automatic real frequency_at(int code, real v);
    real s;
    s = inverse_square(code, v);
    if (s <= 0.0) $fatal(1, "metlc_vco: 1/f^2 = %g at band %0d, %g V", s, code, v);
    return 1.0 / $sqrt(s);
  endfunction

  // df/dv = -(1/2) f^3 d(1/f^2)/dv
  function automatic real gain_at(int code, real v);
    real x, f, slope;
    x = v - vmid;
    if (x < -reach || x > reach) return 0.0;
    slope = c[code] * (3.0 * (a[3] + b[3] * code) * x * x + 2.0 * (a[2] + b[2] * code) * x + a[1] + b[1] * code);
    f = frequency_at(code, v);
    return -0.5 * f * f * f * slope;
  endfunction

  function automatic real running(real v);
    return held ? held_frequency : frequency_at(int'(band_now), v) + shift;
  endfunction

  // PHASE OVER ONE INTERVAL
  // vctrl is linear between filter updates, so the tail pole is solved exactly,
  //   v_tail(s) = vctrl(s) - k tau + (v_tail(0) - vctrl(0) + k tau) exp(-s / tau),
  // and the phase advances by Simpson's rule on f(v_tail).
  function automatic real tail_at(real s, real v_start, real k, real tail_start);
    return v_start + k * (s - tau_tail) + (tail_start - v_start + k * tau_tail) * $exp(-s / tau_tail);
  endfunction

  task automatic advance(real v_now);
    real t, h, k, middle, f_start, f_middle, f_end;
    // $realtime goes through a variable, as a product of it is rounded to whole time units.
    t = $realtime;
    t = t * 1e-12;
    h = t - t_last;
    if (h > 0.0) begin
      k = (v_now - v_last) / h;
      middle = tail_at(0.5 * h, v_last, k, v_tail);
      f_start = running(v_tail);
      f_middle = running(middle);
      v_tail = tail_at(h, v_last, k, v_tail);
      f_end = running(v_tail);

      t0 = t_last;
      theta0 = theta;
      f0 = f_start;
      theta = theta + h / 6.0 * (f_start + 4.0 * f_middle + f_end);
      t1 = t;
      theta1 = theta;
      f1 = f_end;
      t_last = t;
      intervals = intervals + 1;
    end
    v_last = v_now;
  endtask

  // BENCH CONTROLS
  // Each takes effect once the phase has been brought up to the present instant.
  real shift_next = 0.0;
  bit  held_next = 1'b0;
  real held_frequency_next = 0.0;
  bit  preset_pending = 1'b0;
  real preset_value = 0.575;
  int  requests = 0;

  task automatic set_shift(real df);
    shift_next = df;
    requests++;
  endtask

  task automatic hold(bit on, real frequency);
    held_next = on;
    held_frequency_next = frequency;
    requests++;
  endtask

  // Settle the tail pole at a preset vctrl.
  task automatic preset(real v);
    preset_pending = 1'b1;
    preset_value = v;
    requests++;
  endtask

  // PHASE PROCESS
  // A filter update, a band change or a control brings the phase up to now; a new band,
  // shift or hold then changes the frequency from this instant.
  initial forever begin
    advance(vctrl);
    band_now = band;
    shift = shift_next;
    held = held_next;
    held_frequency = held_frequency_next;
    if (preset_pending) begin
      v_last = preset_value;
      v_tail = preset_value;
      preset_pending = 1'b0;
    end
    @(samples or band or requests);
  end

endmodule
