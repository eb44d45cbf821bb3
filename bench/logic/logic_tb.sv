// Self-checking testbench of metlc_logic in the loop of the real-number models.
`timescale 1ps/1fs
module logic_tb;

  localparam real WINDOW_LOW  = 0.35;
  localparam real WINDOW_HIGH = 0.80;
  localparam real LOCK_ERROR  = 20e-12;   // phase error held after lock
  localparam real LOCK_TIME   = 20e-6;    // cold start to lock, phase criterion
  localparam real BANDWIDTH   = 3.8e6;    // closed-loop -3 dB target of the plan
  localparam real SPREAD      = 0.08;     // bandwidth spread allowed after calibration
  localparam real PI          = 3.14159265358979;
  localparam int  RATIO       = 32;
  localparam int  TAIL_CYCLES = 32;       // reference cycles judged at the end of a run

  // PLUSARGS SHARED WITH THE MODELS
  real vmid = 0.575, r1 = 14.5e3, c1 = 16e-12, c2 = 0.64e-12;
  real icp_unit = 4e-6, icp_offset = 0.0, tau_tail = 1.755e-9;
  real t_refbuf = 90e-12, t_fdiv = 200e-12;

  // REFERENCE
  // Edges count from an origin, so their times do not gather rounding; a new frequency
  // takes effect from the next rising edge.
  logic ref_clk = 1'b0;
  real  fref = 312.5e6;
  real  ref_half = 1.6e-9;
  real  ref_origin = 0.0;
  longint ref_count = 0;      // half periods since ref_origin
  real  last_ref_rise = 0.0;
  real  ref_pause = 0.0;      // held low this long before the next rising edge
  bit   ref_paused = 1'b0;

  initial forever begin
    #((ref_origin + (ref_count + 1) * ref_half - now()) * 1e12);
    if (!ref_clk && ref_pause > 0.0) begin
      real pause;
      pause = ref_pause;
      ref_pause = 0.0;
      ref_paused = 1'b1;
      #(pause * 1e12);
      ref_origin += pause;
      ref_paused = 1'b0;
    end
    ref_count++;
    ref_clk = ~ref_clk;
    if (ref_clk) begin
      last_ref_rise = now();
      if (ref_half != 0.5 / fref) begin
        ref_origin = last_ref_rise;
        ref_count = 0;
        ref_half = 0.5 / fref;
      end
    end
  end

  task automatic set_reference(real frequency);
    fref = frequency;
  endtask

  // Returns once the reference has stopped.
  task automatic pause_reference(real duration);
    ref_pause = duration;
    wait (ref_paused);
  endtask

  // LOGIC AND MODELS
  logic       rst_n = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       pfd_enable, out5g_en, out2g5_en, lock, cal_fail;
  logic [1:0] force_mode;
  logic [4:0] icp;
  logic [3:0] band;

  logic       ref_int, clk_ctrl, up, dn, fdiv, fdiv_count;
  logic [1:0] q;
  real        i_out, g_out, g_vc1, v_force, vctrl, vc1, v_tail;
  real        t0, theta0, f0, t1, theta1, f1;
  int         samples, intervals;

  metlc_logic u_logic (
    .clk_ctrl   (clk_ctrl),
    .rst_n      (rst_n),
    .fdiv       (fdiv_count),
    .q          (q),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_we     (reg_we),
    .reg_rdata  (reg_rdata),
    .pfd_enable (pfd_enable),
    .force_mode (force_mode),
    .icp        (icp),
    .band       (band),
    .out5g_en   (out5g_en),
    .out2g5_en  (out2g5_en),
    .lock       (lock),
    .cal_fail   (cal_fail)
  );

  metlc_refbuf u_refbuf (.ref_clk(ref_clk), .ref_int(ref_int), .clk_ctrl(clk_ctrl));

  // The phase-step mode opens the PFD between two edge pairs, as the transistor runs do.
  logic gate = 1'b1;

  metlc_pfd u_pfd (.ref_int(ref_int), .fdiv(fdiv), .enable(pfd_enable && gate), .up(up), .dn(dn));

  metlc_pump u_pump (
    .up(up), .dn(dn), .icp(icp), .force_mode(force_mode),
    .i_out(i_out), .g_out(g_out), .g_vc1(g_vc1), .v_force(v_force)
  );

  metlc_filter u_filter (
    .i_in(i_out), .g_out(g_out), .g_vc1(g_vc1), .v_force(v_force),
    .vctrl(vctrl), .vc1(vc1), .samples(samples)
  );

  metlc_vco u_vco (
    .vctrl(vctrl), .samples(samples), .band(band),
    .t0(t0), .theta0(theta0), .f0(f0), .t1(t1), .theta1(theta1), .f1(f1),
    .intervals(intervals), .v_tail(v_tail)
  );

  metlc_divider u_divider (
    .t0(t0), .theta0(theta0), .f0(f0), .t1(t1), .theta1(theta1), .f1(f1),
    .intervals(intervals), .q(q), .fdiv(fdiv), .fdiv_count(fdiv_count)
  );

  // FAILURES
  int failures = 0;
  int checks = 0;
  string case_name = "";

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // $realtime goes through a variable, as a product of it is rounded to whole time units.
  function automatic real now();
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  // EDGE RECORD
  // Reference and fdiv rising edges at the PFD, with the filter nodes at each reference edge.
  real ref_edges[$], fdiv_edges[$], vctrl_at[$], vc1_at[$];
  bit  recording = 1'b0;

  always @(posedge ref_int) if (recording) begin
    real v_now, v1_now;
    u_filter.nodes(v_now, v1_now);
    ref_edges.push_back(now());
    vctrl_at.push_back(v_now);
    vc1_at.push_back(v1_now);
  end

  always @(posedge fdiv) if (recording) fdiv_edges.push_back(now());

  task automatic clear_record();
    ref_edges.delete();
    fdiv_edges.delete();
    vctrl_at.delete();
    vc1_at.delete();
  endtask

  // Phase error of each reference edge against the nearest fdiv edge (reference minus
  // fdiv, positive when fdiv leads). An edge with no fdiv edge gets a full period.
  real errors[$];

  task automatic pair_edges();
    int j;
    errors.delete();
    j = 0;
    foreach (ref_edges[i]) begin
      if (fdiv_edges.size() == 0) begin
        errors.push_back(1.0 / fref);
        continue;
      end
      while (j + 1 < fdiv_edges.size()
             && (fdiv_edges[j + 1] - ref_edges[i]) ** 2 <= (fdiv_edges[j] - ref_edges[i]) ** 2) j++;
      errors.push_back(ref_edges[i] - fdiv_edges[j]);
    end
  endtask

  // Largest error and mean vctrl over the last reference cycles of the record.
  function automatic real tail_error();
    real worst = 0.0;
    int first = errors.size() - TAIL_CYCLES;
    if (first < 0) return 1.0;
    for (int i = first; i < errors.size(); i++)
      if (errors[i] > worst || -errors[i] > worst) worst = errors[i] < 0 ? -errors[i] : errors[i];
    return worst;
  endfunction

  function automatic real tail_vctrl();
    real sum = 0.0;
    int first = vctrl_at.size() - TAIL_CYCLES;
    if (first < 0) return 0.0;
    for (int i = first; i < vctrl_at.size(); i++) sum += vctrl_at[i];
    return sum / TAIL_CYCLES;
  endfunction

  // From instant to the first edge after the last error beyond LOCK_ERROR; -1 if the last one is.
  function automatic real settle_time(real instant);
    int last = -1;
    foreach (errors[i]) if (ref_edges[i] >= instant && (errors[i] > LOCK_ERROR || errors[i] < -LOCK_ERROR)) last = i;
    if (last == errors.size() - 1) return -1.0;
    if (last < 0) return 0.0;
    return ref_edges[last + 1] - instant;
  endfunction

  // TRACE
  // +trace prints every change of the logic's outputs toward the models.
  bit tracing = 1'b0;

  initial tracing = $test$plusargs("trace");

  initial forever begin
    @(force_mode or band or icp or pfd_enable or lock or cal_fail);
    if (tracing)
      $display("trace %.4f us: force %b, band %0d, icp %0d, pfd_enable %b, lock %b, cal_fail %b, vctrl %.4f V, fvco %.5f GHz",
               now() * 1e6, force_mode, band, icp, pfd_enable, lock, cal_fail, vctrl, f1 * 1e-9);
  end

  // OUTPUT GATES
  // Enabled outputs need lock and no calibration failure, checked between clk_ctrl edges.
  bit watching = 1'b0;
  int gate_faults = 0;

  always @(negedge clk_ctrl) if (watching && (out5g_en || out2g5_en) && (!lock || cal_fail)) begin
    gate_faults++;
    if (gate_faults <= 3)
      check(1'b0, $sformatf("outputs enabled at %.3f us with lock %b and cal_fail %b", now() * 1e6, lock, cal_fail));
  end

  // REGISTER PORT
  real write_time;

  task automatic write_register(logic [2:0] address, logic [7:0] data);
    @(negedge clk_ctrl);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(posedge clk_ctrl);
    write_time = now();
    @(negedge clk_ctrl);
    reg_we = 1'b0;
  endtask

  task automatic read_register(logic [2:0] address, output logic [7:0] data);
    @(negedge clk_ctrl);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  // The read port is combinational, so the status can be read with clk_ctrl stopped.
  task automatic peek_status(output logic [7:0] data);
    reg_addr = 3'd4;
    #1;
    data = reg_rdata;
  endtask

  // STATUS BITS
  localparam int LOCK_LOST = 2;
  localparam int BUSY      = 3;
  localparam int OSC_FAIL  = 4;

  // CLK_CTRL EDGES AND COUNT WINDOWS
  // Count windows are numbered from 1 in each run by the logic's own start pulse.
  real last_ctrl_edge = 0.0;
  real count_times[$];

  always @(posedge clk_ctrl) last_ctrl_edge = now();

  always @(negedge clk_ctrl) if (recording && u_logic.measure_start) count_times.push_back(now());

  // OSCILLATOR TABLE
  function automatic real band_frequency(int code, real v);
    return u_vco.frequency_at(code, v);
  endfunction

  // Frequency step to the next band towards higher frequency (down = 0) or lower.
  function automatic real band_step(int code, bit down);
    if (down) return band_frequency(code, vmid) - band_frequency(code + 1, vmid);
    return band_frequency(code - 1, vmid) - band_frequency(code, vmid);
  endfunction

  function automatic bit reachable(real target);
    for (int k = 0; k < 16; k++)
      if (band_frequency(k, WINDOW_LOW) <= target && target <= band_frequency(k, WINDOW_HIGH)) return 1'b1;
    return 1'b0;
  endfunction

  // CLOSED-LOOP BANDWIDTH
  // Open loop G = Icp Kv Z / (N s) / (1 + s tau_tail) exp(-s T / 2), Z the filter's
  // impedance; the -3 dB point of G / (1 + G) is found by a scan and bisection. Both
  // functions take every value as an argument so that they are compiled once.
  function automatic real closed_loop(real current, real gain, real frequency, real f_ref,
                                      real r, real ca, real cb, real tau);
    /* verilator no_inline_task */
    real w, zr, zi, ar, ai, m, gr, gi, tr, ti, delay, hr, hi, dr, di;
    w = 2.0 * PI * frequency;

    // R1 + 1/(j w C1), its admittance plus j w C2, then Z
    ar = r;
    ai = -1.0 / (w * ca);
    m = ar * ar + ai * ai;
    ar = ar / m;
    ai = -ai / m + w * cb;
    m = ar * ar + ai * ai;
    zr = ar / m;
    zi = -ai / m;

    // Icp Kv Z / (N j w)
    gr = current * gain * zi / (RATIO * w);
    gi = -current * gain * zr / (RATIO * w);

    // tail pole
    m = 1.0 + (w * tau) ** 2;
    tr = (gr + gi * w * tau) / m;
    ti = (gi - gr * w * tau) / m;

    // half-period delay of the PFD
    delay = w * 0.5 / f_ref;
    gr = tr * $cos(delay) + ti * $sin(delay);
    gi = ti * $cos(delay) - tr * $sin(delay);

    // G / (1 + G)
    dr = 1.0 + gr;
    di = gi;
    m = dr * dr + di * di;
    hr = (gr * dr + gi * di) / m;
    hi = (gi * dr - gr * di) / m;
    return $sqrt(hr * hr + hi * hi);
  endfunction

  function automatic real loop_bandwidth(real current, real gain, real f_ref,
                                         real r, real ca, real cb, real tau);
    /* verilator no_inline_task */
    real low, high, middle;
    if (current <= 0.0 || gain <= 0.0) return 0.0;
    high = 0.1e6;
    while (closed_loop(current, gain, high, f_ref, r, ca, cb, tau) >= $sqrt(0.5) && high < 1e9) high = high * 1.05;
    low = high / 1.05;
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (closed_loop(current, gain, middle, f_ref, r, ca, cb, tau) >= $sqrt(0.5)) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real bandwidth(real current, real gain);
    return loop_bandwidth(current, gain, fref, r1, c1, c2, tau_tail);
  endfunction

  function automatic real pump_current(int code);
    return icp_offset + code * icp_unit;
  endfunction

  // FRESH START
  // Logic in reset, filter and tail at vmid, the reference at frequency.
  task automatic restart(real frequency);
    watching = 1'b0;
    recording = 1'b0;
    rst_n = 1'b0;
    ref_pause = 0.0;
    set_reference(frequency);
    u_vco.hold(1'b0, 0.0);
    u_vco.set_shift(0.0);
    u_filter.preset(vmid, vmid);
    u_vco.preset(vmid);
    repeat (4) @(posedge clk_ctrl);
    #1000;
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ctrl);
    clear_record();
    count_times.delete();
    recording = 1'b1;
    watching = 1'b1;
  endtask

  task automatic hold_for(real duration);
    real finish_at = now() + duration;
    while (now() < finish_at) @(negedge clk_ctrl);
  endtask

  // RUNS
  // Every start that the cases make goes through one process, so its steps are compiled
  // once. A case sets the options, calls cold_start and reads the results.
  real run_frequency = 312.5e6;
  real run_limit = 45e-6;            // start write to lock or cal_fail
  real run_extra = 0.4e-6;           // held after lock
  bit  run_preset = 1'b0;            // preset start from the two values below
  int  run_preset_band = 7;
  int  run_preset_code = 16;
  bit  run_whole = 1'b0;             // run to the limit whatever happens
  bit  run_to_up = 1'b0;             // stop as the gain calibration first forces the pump up
  real run_hold = 0.0;               // oscillator stuck this share off 32 fref
  logic [1:0] run_shift_mode = 2'b00; // force mode during which the oscillator is shifted
  real run_shift = 0.0;              // Hz
  real run_drift = 0.0;              // Hz, from the first force up to the end of the run
  real run_silent = 0.0;             // oscillator stopped for this long from the start write
  real run_free = 0.0;               // Hz, oscillator replaced by a divider running free
  int  run_band_override = -1;       // band register override before the start write
  int  run_event_at = -1;            // count window of the event, 0 the bias wait, 9 the release
  real run_event_delay = 0.3e-6;     // from the window's start, the start write or the release
  real run_gap = 0.0;                // reference held low this long at the event
  int  run_write_address = -1;       // or a register write at the event
  logic [7:0] run_write_data = '0;
  int  runs_asked = 0;
  int  runs_done = 0;

  // results
  real run_lock_flag;     // start write to lock flag, s; -1 without lock
  real run_settle;        // start write to phase error within 20 ps for good, s
  real run_error;         // largest error over the last cycles
  real run_vctrl;
  real run_gain;          // local Kv at the locked point, Hz/V
  real run_bandwidth;
  int  run_band, run_code;
  bit  run_lock, run_cal_fail, run_ever_locked;
  bit  run_outputs;       // both outputs enabled at the end
  int  run_enable_cycles; // clk_ctrl cycles from the start write to the PFD enable
  int  run_enable_band, run_enable_code;
  logic [1:0] run_enable_force;
  int  run_band_at_up;
  int  run_cal_band;      // band at the first force up; -1 without one
  int  run_band_steps;    // band changes from the first force up to the PFD enable
  bit  run_osc_fail;
  real run_end;           // start write to lock, cal_fail, osc_fail or the limit, s
  int  run_counts;        // count windows up to the end
  real run_event_time;    // -1 without the event
  real run_enable_time;

  task automatic cold_start(real frequency, real limit = 45e-6, real extra = 0.4e-6);
    run_frequency = frequency;
    run_limit = limit;
    run_extra = extra;
    runs_asked++;
    wait (runs_done == runs_asked);
    run_preset = 1'b0;
    run_whole = 1'b0;
    run_to_up = 1'b0;
    run_hold = 0.0;
    run_shift_mode = 2'b00;
    run_shift = 0.0;
    run_drift = 0.0;
    run_silent = 0.0;
    run_free = 0.0;
    run_band_override = -1;
    run_event_at = -1;
    run_event_delay = 0.3e-6;
    run_gap = 0.0;
    run_write_address = -1;
  endtask

  initial forever begin
    wait (runs_asked != runs_done);
    execute_run();
    runs_done++;
  end

  function automatic bit event_due();
    if (run_event_at < 0) return 1'b0;
    if (run_event_at == 0) return now() - write_time >= run_event_delay;
    if (run_event_at == 9) return run_enable_time >= 0.0 && now() - run_enable_time >= run_event_delay;
    return count_times.size() >= run_event_at && now() - count_times[run_event_at - 1] >= run_event_delay;
  endfunction

  task automatic execute_run();
    int cycles, last_band;
    bit silenced;
    restart(run_frequency);
    if (run_hold != 0.0) u_vco.hold(1'b1, RATIO * run_frequency * (1.0 + run_hold));
    if (run_free != 0.0) u_vco.hold(1'b1, run_free);
    if (run_band_override >= 0) write_register(3'd1, 8'h10 | 8'(run_band_override));
    silenced = run_silent > 0.0;
    if (silenced) u_vco.hold(1'b1, 0.0);
    if (run_preset) begin
      write_register(3'd1, 8'h10 | 8'(run_preset_band));
      write_register(3'd2, 8'h20 | 8'(run_preset_code));
      write_register(3'd0, 8'h1E);
    end else begin
      write_register(3'd0, 8'h1D);
    end

    // the status stays on the read port, where the loop below watches osc_fail
    reg_addr = 3'd4;
    #1;

    run_ever_locked = 1'b0;
    run_enable_cycles = -1;
    run_enable_time = -1.0;
    run_event_time = -1.0;
    run_cal_band = -1;
    run_band_steps = 0;
    last_band = -1;
    cycles = 0;
    forever begin
      if (silenced && now() - write_time >= run_silent) begin
        u_vco.hold(1'b0, 0.0);
        silenced = 1'b0;
      end
      if (run_event_time < 0.0 && event_due()) begin
        run_event_time = now();
        if (run_gap > 0.0) begin
          pause_reference(run_gap);
        end else if (run_write_address >= 0) begin
          real started_at = write_time;
          write_register(3'(run_write_address), run_write_data);
          write_time = started_at;
          reg_addr = 3'd4;
          #1;
        end
      end
      if (force_mode == 2'b10 && run_cal_band < 0) begin
        run_cal_band = int'(band);
        last_band = run_cal_band;
        if (run_drift != 0.0) u_vco.set_shift(run_drift);
      end
      if (run_cal_band >= 0 && !pfd_enable && int'(band) != last_band) begin
        run_band_steps++;
        last_band = int'(band);
      end
      if (pfd_enable && run_enable_cycles < 0) begin
        run_enable_cycles = cycles;
        run_enable_time = now();
        run_enable_band = int'(band);
        run_enable_code = int'(icp);
        run_enable_force = force_mode;
      end
      run_ever_locked = run_ever_locked | lock;
      if (run_shift_mode != 2'b00) u_vco.set_shift(force_mode == run_shift_mode ? run_shift : 0.0);
      if (run_to_up && force_mode == 2'b10) break;
      if (!run_whole && (lock || cal_fail || reg_rdata[OSC_FAIL])) break;
      if (now() - write_time >= run_limit) break;
      @(negedge clk_ctrl);
      cycles++;
    end
    run_band_at_up = int'(band);
    run_osc_fail = reg_rdata[OSC_FAIL];
    run_end = now() - write_time;
    run_counts = count_times.size();

    // A drift stays through the hold after lock, because removing it would step the locked
    // loop. The next restart clears it.
    if (run_drift == 0.0) u_vco.set_shift(0.0);
    u_vco.hold(1'b0, 0.0);
    finish_run(run_extra);
  endtask

  task automatic finish_run(real extra);
    logic [7:0] value;
    real lock_at;
    lock_at = now();
    run_lock = lock;
    run_cal_fail = cal_fail;
    run_lock_flag = lock ? lock_at - write_time : -1.0;
    if (lock) hold_for(extra);
    run_lock = run_lock && lock;
    run_outputs = out5g_en && out2g5_en;
    pair_edges();
    run_error = tail_error();
    run_vctrl = tail_vctrl();
    run_settle = settle_time(write_time);
    read_register(3'd5, value);
    run_band = int'(value[3:0]);
    read_register(3'd6, value);
    run_code = int'(value[4:0]);
    check(run_band == int'(band) && run_code == int'(icp),
          $sformatf("result registers %0d and %0d against band %0d and code %0d", run_band, run_code, band, icp));
    run_gain = u_vco.gain_at(run_band, v_tail);
    run_bandwidth = bandwidth(pump_current(run_code), run_gain);
  endtask

  function automatic string summary();
    return $sformatf("band %0d, code %0d, lock flag %.2f us, settled %.2f us, vctrl %.3f V, error %.2f ps, Kv %.0f MHz/V, bandwidth %.3f MHz",
                     run_band, run_code, run_lock_flag * 1e6, run_settle * 1e6, run_vctrl, run_error * 1e12,
                     run_gain * 1e-6, run_bandwidth * 1e-6);
  endfunction

  // Checks of a run that must lock.
  task automatic check_locked(string label);
    check(run_lock, $sformatf("%s: no lock (cal_fail %b)", label, run_cal_fail));
    if (!run_lock) return;
    check(!run_cal_fail, $sformatf("%s: cal_fail with lock", label));
    check(run_error <= LOCK_ERROR, $sformatf("%s: phase error %.2f ps at the end", label, run_error * 1e12));
    check(run_vctrl >= WINDOW_LOW && run_vctrl <= WINDOW_HIGH, $sformatf("%s: locked vctrl %.3f V", label, run_vctrl));
    check(run_code >= 1 && run_code <= 31, $sformatf("%s: pump code %0d", label, run_code));
    check(run_outputs, $sformatf("%s: outputs still gated in lock", label));
  endtask

  // BANDWIDTH CALCULATION
  // Without C2, tail pole and delay the loop is the classic second-order one, with
  //   wn = sqrt(Icp Kv / (N C1)), zeta = wn R1 C1 / 2,
  //   w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)).
  // C2, the tail pole and the PFD delay each take phase, so each must raise the bandwidth.
  task automatic case_bandwidth();
    real wn, zeta, expected, plain, with_c2, with_tail, with_delay;
    case_name = "bandwidth";
    wn = $sqrt(100e-6 * 440e6 / (RATIO * 16e-12));
    zeta = wn * 14.5e3 * 16e-12 / 2.0;
    expected = wn / (2.0 * PI) * $sqrt(1.0 + 2.0 * zeta * zeta + $sqrt((1.0 + 2.0 * zeta * zeta) ** 2 + 1.0));
    plain = loop_bandwidth(100e-6, 440e6, 1e30, 14.5e3, 16e-12, 0.0, 0.0);
    with_c2 = loop_bandwidth(100e-6, 440e6, 1e30, 14.5e3, 16e-12, 0.8e-12, 0.0);
    with_tail = loop_bandwidth(100e-6, 440e6, 1e30, 14.5e3, 16e-12, 0.8e-12, 1.755e-9);
    with_delay = loop_bandwidth(100e-6, 440e6, 312.5e6, 14.5e3, 16e-12, 0.8e-12, 1.755e-9);
    $display("bandwidth: %.4f MHz against %.4f MHz in closed form; %.3f, %.3f and %.3f MHz with C2, tail pole and delay",
             plain * 1e-6, expected * 1e-6, with_c2 * 1e-6, with_tail * 1e-6, with_delay * 1e-6);
    check(plain > expected * 0.998 && plain < expected * 1.002, "second-order bandwidth off its closed form");
    check(with_c2 > plain && with_tail > with_c2 && with_delay > with_tail,
          "C2, tail pole or delay does not raise the bandwidth");
  endtask

  // REGISTERS AND RESET VALUES (9)
  task automatic case_registers();
    logic [7:0] value;
    logic [7:0] reset_values[7] = '{8'h1C, 8'h00, 8'h10, 8'h98, 8'h00, 8'h00, 8'h00};
    case_name = "registers";
    restart(312.5e6);
    for (int a = 0; a < 7; a++) begin
      read_register(3'(a), value);
      check(value == reset_values[a], $sformatf("register %0d reads %h after reset, not %h", a, value, reset_values[a]));
    end
    check(!pfd_enable && force_mode == 2'b00 && !out5g_en && !out2g5_en && !lock && !cal_fail,
          "idle outputs after reset");
    check(band == 4'd0 && icp == 5'd16, $sformatf("band %0d and code %0d after reset", band, icp));

    // read and write
    write_register(3'd1, 8'h1A);
    read_register(3'd1, value);
    check(value == 8'h1A, $sformatf("band register reads %h after writing 1a", value));
    write_register(3'd2, 8'h35);
    read_register(3'd2, value);
    check(value == 8'h35, $sformatf("pump register reads %h after writing 35", value));
    repeat (2) @(negedge clk_ctrl);
    check(band == 4'd10 && icp == 5'd21, $sformatf("idle band %0d and code %0d against registers 10 and 21", band, icp));
    write_register(3'd3, 8'h87);
    read_register(3'd3, value);
    check(value == 8'h87, $sformatf("window register reads %h after writing 87", value));
    write_register(3'd0, 8'h0C);
    read_register(3'd0, value);
    check(value == 8'h0C, $sformatf("control register reads %h after writing 0c", value));
    read_register(3'd4, value);
    check(!pfd_enable && value == 8'h00, $sformatf("status %h after a control write without a strobe", value));

    // status and results are read only
    for (int a = 4; a < 7; a++) begin
      logic [7:0] previous;
      read_register(3'(a), previous);
      write_register(3'(a), 8'hFF);
      read_register(3'(a), value);
      check(value == previous, $sformatf("read-only register %0d changed to %h by a write", a, value));
    end

    // reset restores every register
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ctrl);
    for (int a = 0; a < 7; a++) begin
      read_register(3'(a), value);
      check(value == reset_values[a], $sformatf("register %0d reads %h after a second reset", a, value));
    end
    $display("registers: %0d checks done", checks);
  endtask

  // COLD START OVER THE REFERENCE RANGE (1)
  task automatic case_cold_start();
    real references[3] = '{300e6, 312.5e6, 315e6};
    case_name = "cold_start";
    foreach (references[i]) begin
      string label = $sformatf("%.1f MHz", references[i] * 1e-6);
      cold_start(references[i]);
      $display("cold_start %s: %s", label, summary());
      check_locked(label);
      check(run_settle >= 0.0 && run_settle <= LOCK_TIME, $sformatf("%s: lock time %.2f us", label, run_settle * 1e6));
    end
  endtask

  // BAND STEP IN THE CALIBRATION (1, N2)
  // The tt table leaves no reference for this. Every band reaches 0.9 to 1.4% either way in
  // the force modes, about twice the half band step, so the band kept by the search always
  // brackets. Instead the oscillator slows as the calibration begins, as a supply or
  // temperature step would, and stays slow through lock, by enough to take the kept band's up
  // count 2.5 counts below the target (0.8 of a band step in the tt table). The first reference
  // lies one search count below the middle of bands 7 and 8, so the search keeps band 8. The
  // second is 300 MHz, the longest start of the lock time row.
  function automatic real retry_drift(real target, int kept);
    real reach = band_frequency(kept, vmid + pump_current(3) * (r1 + u_pump.r_force));
    return target - reach - 2.5 * target / (4 * 512);
  endfunction

  task automatic case_retry();
    case_name = "retry";
    for (int which = 0; which < 2; which++) begin
      real middle, target, band_size;
      int kept;
      string label;
      if (which == 0) begin
        middle = 0.5 * (band_frequency(7, vmid) + band_frequency(8, vmid));
        target = middle * (1.0 - 1.0 / (4 * 256));
        kept = 8;
      end else begin
        target = RATIO * 300e6;
        kept = nearest_band(target);
      end
      band_size = band_step(kept, 1'b0);
      run_drift = retry_drift(target, kept);
      label = $sformatf("%.4f MHz, oscillator %.1f MHz (%.2f band steps)", target / RATIO * 1e-6, run_drift * 1e-6,
                        run_drift / band_size);
      cold_start(target / RATIO);
      $display("retry %s: band %0d at the first up count, band steps %0d, %s", label, run_cal_band, run_band_steps, summary());
      check(run_cal_band == kept, $sformatf("%s: band %0d at the first up count, not %0d", label, run_cal_band, kept));
      check(run_band_steps == 1, $sformatf("%s: %0d band steps, not 1", label, run_band_steps));
      check_locked(label);
      check(run_bandwidth > BANDWIDTH * (1.0 - SPREAD) && run_bandwidth < BANDWIDTH * (1.0 + SPREAD),
            $sformatf("%s: bandwidth %.3f MHz outside %.0f%% of %.1f MHz", label, run_bandwidth * 1e-6, SPREAD * 100, BANDWIDTH * 1e-6));
      check(run_settle >= 0.0 && run_settle <= LOCK_TIME, $sformatf("%s: lock time %.2f us", label, run_settle * 1e6));
    end
  endtask

  // HALF A BAND STEP FROM VMID (S4)
  // Band 7 plus and minus half its step to each neighbour, and band 8 minus half its step
  // to band 9; band 8 plus half a step is the same reference as band 7 minus.
  task automatic case_half_step();
    case_name = "half_step";
    for (int which = 0; which < 3; which++) begin
      int k = which < 2 ? 7 : 8;
      bit down = which > 0;
      real target, frequency;
      string label;
      target = band_frequency(k, vmid) + (down ? -0.5 * band_step(k, 1'b1) : 0.5 * band_step(k, 1'b0));
      frequency = target / RATIO;
      label = $sformatf("band %0d %s half a step, %.4f MHz", k, down ? "minus" : "plus", frequency * 1e-6);
      cold_start(frequency);
      $display("half_step %s: %s", label, summary());
      check_locked(label);
      check(run_bandwidth > BANDWIDTH * (1.0 - SPREAD) && run_bandwidth < BANDWIDTH * (1.0 + SPREAD),
            $sformatf("%s: bandwidth %.3f MHz outside %.0f%% of %.1f MHz", label, run_bandwidth * 1e-6, SPREAD * 100, BANDWIDTH * 1e-6));
    end
  endtask

  // NO BAND CAN REACH (R9)
  task automatic case_cal_fail();
    real targets[2];
    case_name = "cal_fail";
    targets[0] = band_frequency(0, WINDOW_HIGH) * 1.003;
    targets[1] = band_frequency(15, WINDOW_LOW) * 0.997;
    foreach (targets[i]) begin
      string label = $sformatf("target %.4f GHz", targets[i] * 1e-9);
      bit flagged;
      cold_start(targets[i] / RATIO, 45e-6, 0.0);
      flagged = run_ever_locked;
      repeat (240) begin
        @(negedge clk_ctrl);
        flagged = flagged | lock;
      end
      $display("cal_fail %s: cal_fail %b, lock %s, band %0d", label, cal_fail, flagged ? "flagged" : "never flagged", band);
      check(cal_fail, $sformatf("%s: no cal_fail", label));
      check(!flagged, $sformatf("%s: lock flagged", label));
      check(!out5g_en && !out2g5_en, $sformatf("%s: outputs enabled", label));
    end
  endtask

  // CYCLE SLIP AFTER LOCK (R9)
  task automatic case_slip();
    logic [7:0] status;
    real slip_time, lost_at;
    case_name = "slip";
    cold_start(312.5e6);
    check_locked("before the slip");
    if (!run_lock) return;
    hold_for(0.5e-6);
    slip_time = now();
    u_divider.swallow();
    while (lock && now() - slip_time < 5e-6) @(negedge clk_ctrl);
    lost_at = now() - slip_time;
    check(!lock, "lock held for 5 us after a cycle slip");
    check(!out5g_en && !out2g5_en, "outputs enabled after the slip");
    read_register(3'd4, status);
    check(status[2], $sformatf("lock_lost not set after the slip, status %h", status));
    $display("slip: lock cleared %.3f us after the swallowed fdiv cycle", lost_at * 1e6);

    // auto restart
    write_time = now();
    while (!lock && !cal_fail && now() - write_time < 45e-6) @(negedge clk_ctrl);
    check(lock, "no relock after the slip");
    read_register(3'd4, status);
    check(status[2], $sformatf("lock_lost not held after the relock, status %h", status));
    $display("slip: relocked %.2f us after loss of lock, status %h, band %0d, code %0d",
             (now() - write_time) * 1e6, status, band, icp);

    // cleared by the next start
    write_register(3'd0, 8'h1D);
    repeat (2) @(negedge clk_ctrl);
    read_register(3'd4, status);
    check(!status[2], $sformatf("lock_lost still set after a start, status %h", status));
  endtask

  // STUCK 0.1% OFF (R9)
  // A preset start with the oscillator held 0.1% off never reaches phase lock, so the lock
  // flag must stay low.
  task automatic case_stuck();
    real offsets[2] = '{1e-3, -1e-3};
    case_name = "stuck";
    foreach (offsets[i]) begin
      run_preset = 1'b1;
      run_preset_band = nearest_band(RATIO * 312.5e6);
      run_preset_code = 13;
      run_hold = offsets[i];
      run_whole = 1'b1;
      cold_start(312.5e6, 12e-6, 0.0);
      $display("stuck %.1f%%: lock %s in 12 us", offsets[i] * 100.0, run_ever_locked ? "flagged" : "never flagged");
      check(!run_ever_locked, $sformatf("lock flagged with the oscillator stuck %.1f%% off", offsets[i] * 100.0));
    end
  endtask

  function automatic int nearest_band(real target);
    int best = 0;
    for (int k = 1; k < 16; k++)
      if ((band_frequency(k, vmid) - target) ** 2 < (band_frequency(best, vmid) - target) ** 2) best = k;
    return best;
  endfunction

  // SAMPLING PHASE SWEPT ACROSS THE COUNTER'S TRANSITION (S2, S3)
  task automatic case_sample_sweep();
    int codes[$];
    int low = 99, high = -1;
    logic [7:0] status;
    case_name = "sample_sweep";
    for (int step = 0; step <= 50; step++) begin
      real delay = step * 20e-12;
      string label = $sformatf("t_sample %.0f ps", delay * 1e12);
      u_refbuf.set_sample(delay);
      cold_start(312.5e6, 45e-6, 2.6e-6);
      read_register(3'd4, status);
      $display("sample_sweep %s: band %0d, code %0d, lock flag %.2f us, error %.2f ps, status %h",
               label, run_band, run_code, run_lock_flag * 1e6, run_error * 1e12, status);
      check(run_lock, $sformatf("%s: no lock", label));
      check(!status[2], $sformatf("%s: false slip in lock", label));
      if (run_lock) begin
        codes.push_back(run_code);
        if (run_code < low) low = run_code;
        if (run_code > high) high = run_code;
      end
    end
    $display("sample_sweep: codes %0d to %0d over 0 to 1000 ps", low, high);
    check(high - low <= 1, $sformatf("pump code moves from %0d to %0d across the sweep", low, high));

    // drift of the sampling edge in lock
    u_refbuf.set_sample(0.0);
    cold_start(312.5e6);
    check(run_lock, "no lock before the drift of t_sample");
    if (run_lock) begin
      for (int step = 0; step <= 1000; step++) begin
        u_refbuf.set_sample(step * 1e-12);
        @(negedge clk_ctrl);
      end
      for (int step = 1000; step >= 0; step--) begin
        u_refbuf.set_sample(step * 1e-12);
        @(negedge clk_ctrl);
      end
      read_register(3'd4, status);
      $display("sample_sweep drift: t_sample ramped 0 to 1000 ps and back in lock, status %h", status);
      check(lock && !status[2], $sformatf("false slip while t_sample drifts, status %h", status));
    end
    u_refbuf.set_sample(0.0);
  endtask

  // COUNTER RESOLUTION (R3)
  // The reference sits at the middle of two bands, moved 1.5 counts of the search window
  // to either side; the band search must keep the nearer band.
  task automatic case_resolution();
    real middle, count;
    case_name = "resolution";
    middle = 0.5 * (band_frequency(7, vmid) + band_frequency(8, vmid));
    count = 1.0 / (4 * 256);
    for (int side = -1; side <= 1; side += 2) begin
      real target = middle * (1.0 + side * 1.5 * count);
      int expected = side > 0 ? 7 : 8;
      run_to_up = 1'b1;
      cold_start(target / RATIO, 20e-6, 0.0);
      $display("resolution: target %.1f counts from the middle of bands 7 and 8, band %0d kept", side * 1.5, run_band_at_up);
      check(run_band_at_up == expected, $sformatf("%.1f counts: band %0d kept, not %0d", side * 1.5, run_band_at_up, expected));
    end
  endtask

  // CALIBRATION COUNTS OFF BY TWO (R2)
  // The oscillator is shifted by two counts of the calibration window while the pump is
  // forced up or down.
  task automatic case_count_error();
    real low = 1e12, high = 0.0;
    case_name = "count_error";
    for (int which = 0; which < 5; which++) begin
      logic [1:0] mode = which < 2 ? 2'b10 : 2'b11;
      real counts = which == 4 ? 0.0 : which % 2 == 0 ? 2.0 : -2.0;
      string label = which == 4 ? "no error" : $sformatf("%s count %.0f", mode == 2'b10 ? "up" : "down", counts);
      if (counts != 0.0) begin
        run_shift_mode = mode;
        run_shift = counts * 8.0 * 312.5e6 / 512;
      end
      cold_start(312.5e6);
      $display("count_error %s: %s", label, summary());
      check_locked(label);
      check(run_bandwidth > BANDWIDTH * (1.0 - SPREAD) && run_bandwidth < BANDWIDTH * (1.0 + SPREAD),
            $sformatf("%s: bandwidth %.3f MHz outside %.0f%% of %.1f MHz", label, run_bandwidth * 1e-6, SPREAD * 100, BANDWIDTH * 1e-6));
      if (run_lock && run_bandwidth < low) low = run_bandwidth;
      if (run_lock && run_bandwidth > high) high = run_bandwidth;
    end
    $display("count_error: bandwidth %.3f to %.3f MHz, %.1f%% to %.1f%% of %.1f MHz", low * 1e-6, high * 1e-6,
             (low / BANDWIDTH - 1.0) * 100, (high / BANDWIDTH - 1.0) * 100, BANDWIDTH * 1e-6);
  endtask

  // PRESET START (R7)
  task automatic case_preset();
    int k;
    case_name = "preset";
    k = nearest_band(RATIO * 312.5e6);
    run_preset = 1'b1;
    run_preset_band = k;
    run_preset_code = 14;
    cold_start(312.5e6, 20e-6);
    $display("preset: PFD enabled %0d clk_ctrl cycles after the write with band %0d, code %0d, force %b",
             run_enable_cycles, run_enable_band, run_enable_code, run_enable_force);
    check(run_enable_cycles >= 0 && run_enable_cycles <= 3, $sformatf("PFD enabled %0d cycles after the write", run_enable_cycles));
    check(run_enable_band == k && run_enable_code == 14,
          $sformatf("band %0d and code %0d at the enable, not %0d and 14", run_enable_band, run_enable_code, k));
    check(run_enable_force == 2'b00, $sformatf("force %b with the PFD enabled", run_enable_force));
    $display("preset: %s", summary());
    check_locked("preset start");
  endtask

  // REFERENCE RANGE IN EIGHTHS OF A BAND STEP (R4)
  task automatic case_range();
    real frequency = 300e6;
    real narrowest = 1e12, widest = 0.0;
    int runs = 0, locked = 0, failed = 0;
    case_name = "range";
    while (frequency <= 315e6 * 1.0001) begin
      real target = RATIO * frequency;
      int k = nearest_band(target);
      real step_size = band_step(k < 15 ? k : 14, 1'b1) / band_frequency(k, vmid);
      bit reach = reachable(target);
      string label = $sformatf("%.3f MHz", frequency * 1e-6);
      cold_start(frequency, 45e-6, 0.3e-6);
      runs++;
      if (run_lock) begin
        locked++;
        if (run_bandwidth < narrowest) narrowest = run_bandwidth;
        if (run_bandwidth > widest) widest = run_bandwidth;
      end
      if (run_cal_fail) failed++;
      $display("range %s: %s, %s", label, run_lock ? summary() : run_cal_fail ? "cal_fail" : "no lock",
               reach ? "reachable" : "beyond every band");
      if (reach) check_locked(label);
      else check(run_cal_fail && !run_lock, $sformatf("%s: beyond every band without cal_fail", label));
      frequency = frequency * (1.0 + step_size / 8.0);
    end
    $display("range: %0d references, %0d locked, %0d cal_fail, bandwidth %.3f to %.3f MHz where locked",
             runs, locked, failed, narrowest * 1e-6, widest * 1e-6);
  endtask

  // UNDISTURBED START
  // The start at 312.5 MHz that the disturbed ones are held to, made once.
  int  plain_band = -1;
  int  plain_code, plain_counts;
  real plain_lock_flag;

  task automatic plain_start();
    if (plain_band >= 0) return;
    cold_start(312.5e6, 45e-6, 0.0);
    plain_band = run_band;
    plain_code = run_code;
    plain_counts = run_counts;
    plain_lock_flag = run_lock_flag;
    $display("%s: undisturbed start band %0d, code %0d, lock flag %.2f us, %0d count windows", case_name,
             plain_band, plain_code, plain_lock_flag * 1e6, plain_counts);
    check(run_lock && plain_counts == 8, $sformatf("undisturbed start: lock %b with %0d count windows", run_lock, plain_counts));
  endtask

  // The code may differ by one, as the sampling phase alone moves it (sample_sweep).
  task automatic check_plain(string label, int found_band, int found_code);
    check(found_band == plain_band && found_code >= plain_code - 1 && found_code <= plain_code + 1,
          $sformatf("%s: band %0d and code %0d, undisturbed %0d and %0d", label, found_band, found_code, plain_band, plain_code));
  endtask

  // Waits up to 25 us from returned for lock or cal_fail, then reads the status and the band and
  // code in use.
  task automatic relock_after(real returned, output logic [7:0] status);
    logic [7:0] value;
    while (!lock && !cal_fail && now() - returned < 25e-6) @(negedge clk_ctrl);
    read_register(3'd4, status);
    read_register(3'd5, value);
    run_band = int'(value[3:0]);
    read_register(3'd6, value);
    run_code = int'(value[4:0]);
  endtask

  // REFERENCE STOPPED AFTER LOCK (M1)
  // The reference is held low in lock, twice with auto_restart and once without. The watchdog
  // flags on the eleventh fdiv edge after the last clk_ctrl edge (three through its
  // synchroniser, then eight quiet ones), so lock and both outputs must fall within 12 fdiv
  // periods. fdiv is allowed 5% slow there, as the pump drives vctrl down from the first edge.
  task automatic case_ref_stop();
    real holds[3] = '{1e-6, 5e-6, 1e-6};
    logic [7:0] status;
    case_name = "ref_stop";
    plain_start();
    cold_start(312.5e6, 45e-6, 0.4e-6);
    check_locked("before the first stop");
    if (!run_lock) return;
    foreach (holds[i]) begin
      bit restarting = i < 2;
      bit held_off = 1'b1;
      real stopped, gated, returned, limit;
      string label;
      label = $sformatf("%.0f us", holds[i] * 1e6);
      if (!restarting) label = {label, " without auto_restart"};
      if (!restarting) write_register(3'd0, 8'h18);
      pause_reference(holds[i]);
      stopped = last_ctrl_edge;
      limit = 12.0 * 1.05 / fref;
      while ((lock || out5g_en || out2g5_en) && now() - stopped < 1e-6) #100;
      gated = now() - stopped;
      peek_status(status);
      $display("ref_stop %s: lock and outputs off %.1f ns after the last clk_ctrl edge, status %h", label, gated * 1e9, status);
      check(gated <= limit, $sformatf("%s: lock or an output still on %.1f ns after the last clk_ctrl edge", label, gated * 1e9));
      check(status[LOCK_LOST] && !status[0], $sformatf("%s: status %h with the reference stopped", label, status));
      while (ref_paused) begin
        if (lock || out5g_en || out2g5_en) held_off = 1'b0;
        #50000;
      end
      check(held_off, $sformatf("%s: lock or an output on while the reference was stopped", label));
      returned = now();
      if (restarting) begin
        relock_after(returned, status);
        $display("ref_stop %s: relocked %.2f us after the reference returned, band %0d, code %0d, status %h",
                 label, (now() - returned) * 1e6, run_band, run_code, status);
        check(lock && now() - returned <= LOCK_TIME, $sformatf("%s: no lock within 20 us of the return", label));
        check(status[LOCK_LOST], $sformatf("%s: lock_lost not held after the relock, status %h", label, status));
        check_plain(label, run_band, run_code);
      end else begin
        hold_for(2e-6);
        read_register(3'd4, status);
        $display("ref_stop %s: 2 us after the return lock %b, outputs %b%b, status %h", label, lock, out5g_en, out2g5_en, status);
        check(!lock && !out5g_en && !out2g5_en && status[LOCK_LOST] && !status[BUSY],
              $sformatf("%s: not held lost after the return, status %h", label, status));
      end
    end
  endtask

  // REFERENCE GAP IN A START (N4)
  // A 60 ns gap 0.3 us into each count window of a start, and 0.3 us after the release, then a
  // 10 ns gap in the up count, which the counter sees and the watchdog does not. The start
  // must begin again, making as many windows more as it had begun, and end as the undisturbed
  // one does, with lock_lost clear.
  task automatic case_ref_gap();
    string places[10] = '{"search 1 count", "search 2 count", "search 3 count", "search 4 count", "neighbour count",
                          "up count", "down count", "mid count", "release", "up count"};
    int windows[10] = '{1, 2, 3, 4, 5, 6, 7, 8, 9, 6};
    logic [7:0] status;
    case_name = "ref_gap";
    plain_start();
    foreach (places[i]) begin
      real gap = i < 9 ? 60e-9 : 10e-9;
      string label = $sformatf("%.0f ns gap in the %s", gap * 1e9, places[i]);
      int expected = plain_counts + (windows[i] < 9 ? windows[i] : plain_counts);
      run_event_at = windows[i];
      run_gap = gap;
      cold_start(312.5e6, 45e-6, 0.0);
      read_register(3'd4, status);
      $display("ref_gap %s: %0d count windows, band %0d, code %0d, lock flag %.2f us, status %h", label, run_counts,
               run_band, run_code, run_lock_flag * 1e6, status);
      check(run_event_time >= 0.0 && run_lock, $sformatf("%s: no lock (cal_fail %b)", label, run_cal_fail));
      check(run_counts == expected, $sformatf("%s: %0d count windows, not %0d", label, run_counts, expected));
      check(!status[LOCK_LOST], $sformatf("%s: lock_lost set during the start, status %h", label, status));
      check_plain(label, run_band, run_code);
    end
  endtask

  // REGISTER WRITES DURING A START (M2)
  // Each writable register is written 0.3 us into each step of a start with a value that would
  // change the start if it were read: the band override to a band four away, the pump
  // override at code 1, both windows at 64 cycles, and auto_restart off. The start must end
  // with the undisturbed band and code after as many count windows, and its lock flag must come
  // within 0.1 us of the undisturbed one. The oscillator's phase at the start write alone moves
  // the flag by 64 ns and the code by one (as in check_plain), and 64-cycle windows would bring
  // the flag about 10 us earlier.
  task automatic case_late_write();
    int steps[7] = '{0, 2, 5, 6, 7, 8, 9};
    string step_names[7] = '{"bias wait", "second search count", "neighbour count", "up count", "down count", "mid count",
                             "release"};
    string register_names[4] = '{"control", "band", "pump", "windows"};
    logic [7:0] values[4];
    case_name = "late_write";
    plain_start();
    values = '{8'h18, 8'h10 | 8'((plain_band + 4) % 16), 8'h21, 8'h66};
    foreach (steps[i]) for (int address = 0; address < 4; address++) begin
      string label = $sformatf("%s %h in the %s", register_names[address], values[address], step_names[i]);
      run_event_at = steps[i];
      run_write_address = address;
      run_write_data = values[address];
      cold_start(312.5e6, 45e-6, 0.0);
      $display("late_write %s: band %0d, code %0d, %0d count windows, lock flag %.3f us", label, run_band, run_code,
               run_counts, run_lock_flag * 1e6);
      check(run_event_time >= 0.0 && run_lock && run_counts == plain_counts && run_lock_flag - plain_lock_flag < 0.1e-6
            && plain_lock_flag - run_lock_flag < 0.1e-6,
            $sformatf("%s: %0d count windows, lock flag %.3f us against %0d and %.3f us",
                      label, run_counts, run_lock_flag * 1e6, plain_counts, plain_lock_flag * 1e6));
      check_plain(label, run_band, run_code);
    end
  endtask

  // OSCILLATOR STOPPED AFTER LOCK (M8)
  // The oscillator stops for 5 us in lock. The slip must gate the outputs at once, and the
  // restart must wait for the oscillator and lock as the undisturbed start does.
  task automatic case_osc_stop();
    logic [7:0] status;
    real stopped, gated, returned;
    bit held_off = 1'b1;
    case_name = "osc_stop";
    plain_start();
    cold_start(312.5e6, 45e-6, 0.4e-6);
    check_locked("before the stop");
    if (!run_lock) return;
    stopped = now();
    u_vco.hold(1'b1, 0.0);
    while ((lock || out5g_en || out2g5_en) && now() - stopped < 1e-6) #100;
    gated = now() - stopped;
    peek_status(status);
    check(gated <= 100e-9, $sformatf("lock or an output still on %.1f ns after the stop", gated * 1e9));
    check(status[LOCK_LOST], $sformatf("lock_lost not set after the stop, status %h", status));
    while (now() - stopped < 5e-6) begin
      if (lock || out5g_en || out2g5_en || cal_fail) held_off = 1'b0;
      @(negedge clk_ctrl);
    end
    check(held_off, "lock, an output or cal_fail on while the oscillator was stopped");
    u_vco.hold(1'b0, 0.0);
    returned = now();
    relock_after(returned, status);
    $display("osc_stop: outputs off %.1f ns after the stop, relocked %.2f us after the return, band %0d, code %0d, status %h",
             gated * 1e9, (now() - returned) * 1e6, run_band, run_code, status);
    check(lock && now() - returned <= LOCK_TIME, $sformatf("no lock within 20 us of the return, status %h", status));
    check(status[LOCK_LOST] && !status[OSC_FAIL], $sformatf("status %h after the relock", status));
    check_plain("relock", run_band, run_code);
  endtask

  // OSCILLATOR LATE AT THE START (M3)
  // The oscillator starts this long after the start write, as with vdd_osc late. The start must
  // either lock as the undisturbed one does or end in osc_fail, never in cal_fail or a lock
  // elsewhere. The logic waits about 16 us, so the last delay must end in osc_fail.
  task automatic case_osc_late();
    real delays[5] = '{1e-6, 4e-6, 8e-6, 15e-6, 30e-6};
    case_name = "osc_late";
    plain_start();
    foreach (delays[i]) begin
      string label = $sformatf("%.0f us late", delays[i] * 1e6);
      run_silent = delays[i];
      cold_start(312.5e6, 60e-6, 0.4e-6);
      $display("osc_late %s: %s", label, run_lock ? summary() : run_osc_fail ? $sformatf("osc_fail %.2f us after the start",
               run_end * 1e6) : run_cal_fail ? "cal_fail" : "no lock");
      check(!run_cal_fail && (run_lock || run_osc_fail), $sformatf("%s: lock %b, cal_fail %b, osc_fail %b", label,
            run_lock, run_cal_fail, run_osc_fail));
      if (run_lock) begin
        check_locked(label);
        check_plain(label, run_band, run_code);
      end
      if (delays[i] > 20e-6) check(run_osc_fail && !run_ever_locked, $sformatf("%s: no osc_fail", label));
    end
  endtask

  // DIVIDER RUNNING FREE (N1)
  // With no oscillator the first CML divider can run free near its own rate and give a count
  // in range. Here fdiv runs fixed at the target itself, once with the search and once with the
  // band override, and the start must end in osc_fail.
  task automatic case_free_divider();
    case_name = "free_divider";
    for (int which = 0; which < 2; which++) begin
      string label = which == 0 ? "search" : "band override";
      run_free = RATIO * 312.5e6;
      if (which == 1) run_band_override = nearest_band(RATIO * 312.5e6);
      cold_start(312.5e6, 60e-6, 0.0);
      $display("free_divider %s: lock %b, cal_fail %b, osc_fail %b after %.2f us, %0d count windows", label,
               run_ever_locked, run_cal_fail, run_osc_fail, run_end * 1e6, run_counts);
      check(run_osc_fail && !run_ever_locked && !run_cal_fail, $sformatf("%s: lock %b, cal_fail %b, osc_fail %b", label,
            run_ever_locked, run_cal_fail, run_osc_fail));
    end
  endtask

  // COLD START MODE
  // +retry=1 slows the oscillator at the first force up, as the retry case does, so that the
  // calibration takes its band step.
  task automatic mode_cold();
    real stop = 40e-6;
    int retry = 0;
    void'($value$plusargs("stop=%g", stop));
    void'($value$plusargs("retry=%d", retry));
    case_name = "cold";
    if (retry != 0) run_drift = retry_drift(RATIO * fref, nearest_band(RATIO * fref));
    cold_start(fref, stop, 1e-6);
    $display("lock_time_us = %.4f", run_settle >= 0.0 ? run_settle * 1e6 : -1.0);
    $display("band = %0d", run_band);
    $display("pump_code = %0d", run_code);
    $display("vctrl_locked_v = %.4f", run_vctrl);
    $display("cal_fail = %0d", run_cal_fail);
    $display("band_steps = %0d", run_band_steps);
    $display("lock = %0d", run_lock);
  endtask

  // PHASE STEP MODE
  // Preset start from given codes and filter voltages. The divider is moved so that fdiv
  // meets a reference edge at phase0, and the PFD opens half a period before that pair.
  task automatic mode_step();
    int band_code = 7, pump = 16;
    real vctrl0 = 0.575, vc1_0 = 0.575, phase0 = 300e-12, stop = 1e-6;
    real pair, opened;
    int first;
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("code=%d", pump));
    void'($value$plusargs("vctrl0=%g", vctrl0));
    void'($value$plusargs("vc1_0=%g", vc1_0));
    void'($value$plusargs("phase0=%g", phase0));
    void'($value$plusargs("stop=%g", stop));
    case_name = "step";
    restart(fref);
    gate = 1'b0;
    write_register(3'd1, 8'h10 | 8'(band_code));
    write_register(3'd2, 8'h20 | 8'(pump));
    u_filter.preset(vctrl0, vc1_0);
    u_vco.preset(vctrl0);
    write_register(3'd0, 8'h1E);
    while (!pfd_enable) @(negedge clk_ctrl);

    pair = last_ref_rise + t_refbuf;
    while (pair < now() + 2.0 / fref) pair += 1.0 / fref;
    u_divider.align(pair - phase0);
    #((pair - 0.5 / fref - now()) * 1e12);
    gate = 1'b1;
    opened = now();
    hold_for(stop);

    pair_edges();
    first = 0;
    while (first < ref_edges.size() && ref_edges[first] < opened) first++;
    $display("pfd_enable_s = %.6e", opened);
    for (int i = first; i < ref_edges.size(); i++)
      $display("cycle %0d %.6e %.6e %.6f %.6f", i - first, ref_edges[i], errors[i], vctrl_at[i], vc1_at[i]);
    $display("lock = %0d", lock);
  endtask

  // MAIN
  string mode = "all";

  initial begin
    real started;
    void'($value$plusargs("case=%s", mode));
    void'($value$plusargs("fref=%g", fref));
    void'($value$plusargs("vmid=%g", vmid));
    void'($value$plusargs("r1=%g", r1));
    void'($value$plusargs("c1=%g", c1));
    void'($value$plusargs("c2=%g", c2));
    void'($value$plusargs("icp_unit=%g", icp_unit));
    void'($value$plusargs("icp_offset=%g", icp_offset));
    void'($value$plusargs("tau_tail=%g", tau_tail));
    void'($value$plusargs("t_refbuf=%g", t_refbuf));
    void'($value$plusargs("t_fdiv=%g", t_fdiv));
    #1;

    // Each case is called from one place only, to keep the compiled testbench small.
    if (mode == "cold") mode_cold();
    else if (mode == "step") mode_step();
    else begin
      if (!(mode inside {"all", "registers", "preset", "cold_start", "retry", "half_step", "cal_fail", "slip",
                         "stuck", "resolution", "count_error", "sample_sweep", "range", "bandwidth", "ref_stop",
                         "ref_gap", "late_write", "osc_stop", "osc_late", "free_divider"})) begin
        case_name = mode;
        check(1'b0, "unknown case");
      end
      if (mode == "all" || mode == "bandwidth")    case_bandwidth();
      if (mode == "all" || mode == "registers")    case_registers();
      if (mode == "all" || mode == "preset")       case_preset();
      if (mode == "all" || mode == "cold_start")   case_cold_start();
      if (mode == "all" || mode == "retry")        case_retry();
      if (mode == "all" || mode == "half_step")    case_half_step();
      if (mode == "all" || mode == "cal_fail")     case_cal_fail();
      if (mode == "all" || mode == "slip")         case_slip();
      if (mode == "all" || mode == "stuck")        case_stuck();
      if (mode == "all" || mode == "resolution")   case_resolution();
      if (mode == "all" || mode == "count_error")  case_count_error();
      if (mode == "all" || mode == "sample_sweep") case_sample_sweep();
      if (mode == "all" || mode == "range")        case_range();
      if (mode == "all" || mode == "ref_stop")     case_ref_stop();
      if (mode == "all" || mode == "ref_gap")      case_ref_gap();
      if (mode == "all" || mode == "late_write")   case_late_write();
      if (mode == "all" || mode == "osc_stop")     case_osc_stop();
      if (mode == "all" || mode == "osc_late")     case_osc_late();
      if (mode == "all" || mode == "free_divider") case_free_divider();
    end

    // MODEL ASSUMPTIONS
    case_name = "model";
    check(u_divider.late == 0, $sformatf("%0d divider edges found after their output time; the step is too long", u_divider.late));
    if (mode != "cold" && mode != "step") begin
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
    end
    $finish;
  end

endmodule
