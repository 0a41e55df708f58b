// ---------------------------------------------------------------------------
// tb_ctrl.sv : closed-loop bench of ctrl on the analog model
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module tb_ctrl;

  // -------------------------------------------------------------------------
  // Loop
  // -------------------------------------------------------------------------

  logic       ref_clk, clk_div, rst_n, model_init;
  logic [9:1] s;
  logic       win, ref_ok;
  logic [2:0] band;
  logic [3:0] trim;
  logic       cal, appr, hold, arm, samp_en, lock, oob, trim_fail;
  logic [1:0] preset;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       reg_we;

  refsrc source (.clk(ref_clk));

  dll_model model (
    .ref_clk(ref_clk), .init(model_init),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock),
    .s(s), .win(win), .clk_div(clk_div), .ref_ok(ref_ok)
  );

  ctrl dut (
    .clk_div(clk_div), .rst_n(rst_n), .s(s), .win(win), .ref_ok(ref_ok),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock), .oob(oob), .trim_fail(trim_fail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  // -------------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------------

  localparam real US_PS          = 1.0e6;
  localparam real SAMPLER_PS     = 3.0;
  localparam real LOCK_LIMIT_US  = 5.0;
  localparam real WINDOW_PS      = 25.0;
  localparam real I_CP8_UA       = 640.0;
  localparam int  LOSS_CYCLES    = 16;

  localparam logic [3:0] ST_RESET      = 4'd0;
  localparam logic [3:0] ST_SEARCH     = 4'd2;
  localparam logic [3:0] ST_CHECK_MIN  = 4'd3;
  localparam logic [3:0] ST_CHECK_MAX  = 4'd4;
  localparam logic [3:0] ST_APPROACH   = 4'd6;
  localparam logic [3:0] ST_CAL_COUNT  = 4'd10;
  localparam logic [3:0] ST_ACQUIRE    = 4'd12;
  localparam logic [3:0] ST_LOCKED     = 4'd13;
  localparam logic [3:0] ST_REF_WAIT   = 4'd14;

  // -------------------------------------------------------------------------
  // Results
  // -------------------------------------------------------------------------

  int    failures = 0;
  int    passes   = 0;
  string case_name;
  real   release_ps;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passes++;
    else    failures++;
    $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // -------------------------------------------------------------------------
  // Line reference
  // -------------------------------------------------------------------------

  function automatic real line_ps(input int band_code, input real vc);
    return model.line.delay_at(band_code, vc);
  endfunction

  function automatic bit line_fits(input int band_code, input real t_ps);
    return line_ps(band_code, -0.4) < t_ps && line_ps(band_code, 0.4) > t_ps;
  endfunction

  function automatic bit seen_late(input int band_code, input real vc, input real t_ps);
    return line_ps(band_code, vc) > t_ps + SAMPLER_PS;
  endfunction

  // binary search and end checks as specified; -1 is out of band
  function automatic int expected_band(input real t_ps);
    int b, moves, last_up;
    b = 4;
    for (int bit_index = 2; bit_index >= 0; bit_index--) begin
      if (seen_late(b, 0.0, t_ps)) b = b & ~(1 << bit_index);
      if (bit_index > 0) b = b | (1 << (bit_index - 1));
    end
    moves   = 0;
    last_up = 0;
    for (int step = 0; step < 16; step++) begin
      if (seen_late(b, -0.4, t_ps)) begin
        if (b == 0 || (moves > 0 && last_up == 1)) return -1;
        b--; moves++; last_up = 0;
      end else if (!seen_late(b, 0.4, t_ps)) begin
        if (b == 7 || (moves > 0 && last_up == 0)) return -1;
        b++; moves++; last_up = 1;
      end else begin
        // the band above once, where V_max is less than T/7 past T
        if (b < 7 && !(7.0 * line_ps(b, 0.4) / 8.0 > t_ps + SAMPLER_PS)
            && !(9.0 * line_ps(b + 1, -0.4) / 8.0 > t_ps + SAMPLER_PS))
          return b + 1;
        return b;
      end
    end
    return -1;
  endfunction

  function automatic bit upper_span_for(input int band_code, input real t_ps);
    return 9.0 * line_ps(band_code, -0.4) / 8.0 > t_ps + SAMPLER_PS;
  endfunction

  // chord of the span: vc at its two ends
  function automatic real span_vc(input int band_code, input real t_ps, input bit span_end);
    real t_s;
    t_s = t_ps + SAMPLER_PS;
    if (upper_span_for(band_code, t_ps))
      return model.line.vc_for(band_code, span_end ? 8.0 * t_s / 7.0 : t_s);
    return model.line.vc_for(band_code, span_end ? t_s : 8.0 * t_s / 9.0);
  endfunction

  // Delta N from the model: the span's vc step at I_cal, in clk_div cycles
  function automatic real expected_delta_n(input int band_code, input real t_ps);
    real vc_a, vc_b, i_cal_ua;
    vc_a = span_vc(band_code, t_ps, 1'b0);
    vc_b = span_vc(band_code, t_ps, 1'b1);
    i_cal_ua = I_CP8_UA / 144.0 * model.cp.cal_scale;
    return (vc_b - vc_a) * model.cp.c_f_pf / i_cal_ua * 1.0e6 / (8.0 * t_ps);
  endfunction

  // C_f that sets the chord's eps at code 8
  function automatic real c_f_for_eps(input int band_code, input real t_ps, input real eps);
    real vc_a, vc_b, kd_chord;
    vc_a = span_vc(band_code, t_ps, 1'b0);
    vc_b = span_vc(band_code, t_ps, 1'b1);
    kd_chord = (line_ps(band_code, vc_b) - line_ps(band_code, vc_a)) / (vc_b - vc_a);
    return I_CP8_UA * kd_chord / eps * 1.0e-6;
  endfunction

  // -------------------------------------------------------------------------
  // Register port
  // -------------------------------------------------------------------------

  task automatic reg_write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk_div);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_div);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk_div);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // -------------------------------------------------------------------------
  // Case frame
  // -------------------------------------------------------------------------

  task automatic fresh_start(input real freq_mhz);
    rst_n      = 1'b0;
    model_init = 1'b1;
    reg_we     = 1'b0;
    reg_addr   = 3'd0;
    reg_wdata  = 8'd0;
    model.cp.c_f_pf          = 5.0;
    model.cp.cal_scale       = 1.0;
    model.eps_check_stops    = 1'b1;
    source.set_freq_mhz(freq_mhz);
    source.start();
    #(200000.0);
    model_init = 1'b0;
    #(50000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;
    repeat (3) @(posedge clk_div);
  endtask

  task automatic wait_state(input logic [3:0] target, input real limit_us, output bit seen);
    real t_end;
    t_end = $realtime + limit_us * US_PS;
    seen  = 1'b0;
    while ($realtime < t_end && !seen) begin
      @(posedge clk_div or posedge model_init);
      #1;
      seen = (dut.state == target);
    end
  endtask

  task automatic wait_lock(input real limit_us, output real lock_us);
    real t_end;
    t_end   = $realtime + limit_us * US_PS;
    lock_us = -1.0;
    while ($realtime < t_end && lock_us < 0.0) begin
      #(2000.0);
      if (lock) lock_us = ($realtime - release_ps) / US_PS;
    end
  endtask

  // lock, band and loop gain after a start at t_ps
  task automatic check_locked(input string name, input real t_ps, input real limit_us,
                              input bit searched = 1'b1);
    real lock_us;
    int  want;
    wait_lock(limit_us, lock_us);
    want = expected_band(t_ps);
    check({name, " lock"}, lock_us >= 0.0 && lock_us <= limit_us,
          $sformatf("lock at %0.3f us after the start, limit %0.1f us", lock_us, limit_us));
    if (lock_us < 0.0) return;
    check({name, " band"}, line_fits(int'(band), t_ps) && (int'(band) == want || !searched),
          $sformatf("band %0d, search model %0d, T = %0.1f ps, D(V_min..V_max) = %0.1f..%0.1f ps",
                    band, want, t_ps, line_ps(int'(band), -0.4), line_ps(int'(band), 0.4)));
    #(200000.0);
    check({name, " phase"}, lock && model.error_ps < WINDOW_PS && model.error_ps > -WINDOW_PS,
          $sformatf("tap 8 to tap 0 %0.2f ps, eps %0.4f, trim %0d", model.error_ps,
                    model.eps_at_lock, trim));
  endtask

  // -------------------------------------------------------------------------
  // Lock rule monitor
  // -------------------------------------------------------------------------

  int         rule_misses = 0;
  logic [6:0] window_seen = 7'h7f;
  logic [7:0] window_next;
  int         window_false;
  logic       loss_due    = 1'b0;
  logic       was_locked  = 1'b0;

  // Count the false entries bit by bit: Icarus returns wrong counts from
  // $countones on an inverted concatenation.
  always @(negedge clk_div) begin
    if (was_locked && rst_n && !model_init && dut.ref_ok_sync && !dut.restart_req
        && dut.enable_q) begin
      if (loss_due != (dut.state == ST_RESET)) rule_misses++;
    end
    was_locked = (dut.state == ST_LOCKED);
    if (was_locked) begin
      window_next  = {window_seen, dut.win_sync};
      window_false = 0;
      for (int i = 0; i < 8; i++) if (!window_next[i]) window_false++;
      loss_due    = (window_false >= 4);
      window_seen = window_next[6:0];
    end else begin
      window_seen = 7'h7f;
      loss_due    = 1'b0;
    end
  end

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------

  task automatic case_lock(input real freq_mhz);
    fresh_start(freq_mhz);
    check_locked($sformatf("lock_%0.0fMHz", freq_mhz), 1.0e6 / freq_mhz, LOCK_LIMIT_US);
  endtask

  task automatic case_edge(input int band_code, input bit top, input real offset);
    real   t_ps, lock_us;
    int    want;
    string name;
    t_ps = line_ps(band_code, top ? 0.4 : -0.4) * (1.0 + offset);
    name = $sformatf("edge_b%0d_%s_%+0.0fpct", band_code, top ? "vmax" : "vmin", offset * 100.0);
    want = expected_band(t_ps);
    fresh_start(1.0e6 / t_ps);
    if (want >= 0) begin
      check_locked(name, t_ps, 8.0);
    end else begin
      wait_lock(6.0, lock_us);
      check({name, " out of band"}, lock_us < 0.0 && oob,
            $sformatf("T = %0.1f ps, oob %b, lock at %0.3f us", t_ps, oob, lock_us));
    end
  endtask

  task automatic case_band0_above();
    real t_ps;
    t_ps = line_ps(0, 0.4) * 1.005;
    fresh_start(1.0e6 / t_ps);
    check_locked("band0_above_vmax", t_ps, LOCK_LIMIT_US);
    check("band0_above_vmax not band 0", band != 3'd0, $sformatf("band %0d", band));
  endtask

  task automatic case_probes();
    real         ratios [6] = '{0.5, 0.75, 0.97, 1.03, 1.5, 2.0};
    logic [7:0]  data;
    real         t_ps;
    fresh_start(1000.0);
    reg_write(3'd0, 8'h00);
    for (int b = 0; b < 8; b++) begin
      foreach (ratios[i]) begin
        t_ps = line_ps(b, 0.0) / ratios[i];
        source.set_freq_mhz(1.0e6 / t_ps);
        #(300000.0);
        reg_write(3'd3, 8'(b));
        data = 8'h00;
        for (int n = 0; n < 40 && !data[7]; n++) reg_read(3'd3, data);
        check($sformatf("probe_b%0d_D%0.2fT", b, ratios[i]), data[7] && data[6] == (ratios[i] > 1.0),
              $sformatf("done %b, late %b", data[7], data[6]));
      end
    end
  endtask

  task automatic case_trim_eps(input real freq_mhz, input real eps);
    real        t_ps, want_dn;
    int         b;
    logic [7:0] data;
    string      name;
    t_ps = 1.0e6 / freq_mhz;
    b    = expected_band(t_ps);
    name = $sformatf("trim_eps%0.2f_%0.0fMHz", eps, freq_mhz);
    fresh_start(freq_mhz);
    model.cp.c_f_pf = c_f_for_eps(b, t_ps, eps);
    want_dn = expected_delta_n(b, t_ps);
    check_locked(name, t_ps, LOCK_LIMIT_US);
    reg_read(3'd6, data);
    check({name, " count"}, $itor(data) - want_dn <= 1.0 && want_dn - $itor(data) <= 1.0,
          $sformatf("Delta N %0d, model %0.2f, %s span, C_f %0.2f pF", data, want_dn,
                    upper_span_for(b, t_ps) ? "upper" : "lower", model.cp.c_f_pf));
  endtask

  task automatic case_trim_band_end(input int band_code, input bit top);
    real        t_ps, range_ps, want_dn, lock_us;
    logic [7:0] data;
    string      name;
    range_ps = line_ps(band_code, 0.4) - line_ps(band_code, -0.4);
    t_ps     = top ? line_ps(band_code, 0.4) - 0.1 * range_ps : line_ps(band_code, -0.4) + 0.1 * range_ps;
    name     = $sformatf("trim_b%0d_%s10pct", band_code, top ? "top" : "bottom");
    fresh_start(1.0e6 / t_ps);
    reg_write(3'd1, 8'h80 | 8'(band_code));
    reg_write(3'd0, 8'h03);
    release_ps = $realtime;
    want_dn = expected_delta_n(band_code, t_ps);
    wait_lock(LOCK_LIMIT_US, lock_us);
    reg_read(3'd6, data);
    check({name, " count"}, $itor(data) - want_dn <= 1.0 && want_dn - $itor(data) <= 1.0,
          $sformatf("Delta N %0d, model %0.2f, %s span, lock %b, eps %0.4f", data, want_dn,
                    upper_span_for(band_code, t_ps) ? "upper" : "lower", lock, model.eps_at_lock));
  endtask

  task automatic case_cal_fail();
    bit   seen;
    real  lock_us;
    fresh_start(1000.0);
    model.cp.cal_scale    = 0.1;
    model.eps_check_stops = 1'b0;
    seen = 1'b0;
    for (int n = 0; n < 2000 && !seen; n++) begin
      #(2000.0);
      seen = trim_fail;
    end
    check("cal_fail flagged", seen && !lock, $sformatf("trim_fail %b, lock %b, state %0d", trim_fail,
                                                     lock, dut.state));
    wait_state(ST_SEARCH, 1.0, seen);
    check("cal_fail restarts search", seen, "search entered after trim_fail");
    wait_lock(4.0, lock_us);
    check("cal_fail never locks", lock_us < 0.0, $sformatf("lock at %0.3f us", lock_us));
  endtask

  task automatic case_phase_jump(input real fraction);
    real   lock_us, t_jump;
    int    misses_before;
    bit    dropped;
    string name;
    name = $sformatf("phase_jump_%0.2fT", fraction);
    fresh_start(1000.0);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(500000.0);
    misses_before = rule_misses;
    t_jump = $realtime;
    source.phase_jump(fraction * source.period_ps);
    dropped = 1'b0;
    for (int n = 0; n < 300; n++) begin
      @(posedge clk_div);
      if (!lock) dropped = 1'b1;
    end
    wait_lock(3.0, lock_us);
    check({name, " relock"}, lock, $sformatf("loss of lock %s, locked %b %0.3f us after the jump",
                                             dropped ? "flagged" : "not flagged", lock,
                                             ($realtime - t_jump) / US_PS));
    check({name, " lock rule"}, rule_misses == misses_before,
          $sformatf("%0d clk_div checks disagree with the 4-of-8 rule", rule_misses - misses_before));
  endtask

  task automatic case_step_in_lock(input real ratio, input string label);
    real lock_us, t_new_ps;
    fresh_start(1000.0);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(300000.0);
    t_new_ps = 1000.0 * ratio;
    source.set_freq_mhz(1.0e6 / t_new_ps);
    release_ps = $realtime;
    // a lock seen just after the step is the old one: wait out the 4-of-8
    // window and the synchroniser before looking
    repeat (LOSS_CYCLES) @(posedge clk_div);
    check_locked({"step_in_lock_", label}, t_new_ps, 8.0, 1'b0);
  endtask

  task automatic case_step_in_state(input logic [3:0] target, input string label);
    bit  seen;
    fresh_start(1000.0);
    wait_state(target, 6.0, seen);
    check({"step_in_", label, " reached"}, seen, $sformatf("state %0d", target));
    source.set_freq_mhz(900.0);
    release_ps = $realtime;
    repeat (LOSS_CYCLES) @(posedge clk_div);
    check_locked({"step_in_", label}, 1.0e6 / 900.0, 8.0, 1'b0);
  endtask

  task automatic case_reset_in_state(input logic [3:0] target, input string label);
    bit seen;
    fresh_start(800.0);
    wait_state(target, 6.0, seen);
    check({"reset_in_", label, " reached"}, seen, $sformatf("state %0d", target));
    #(3000.0);
    rst_n = 1'b0;
    #(1000.0);
    check({"reset_in_", label, " outputs"},
          preset == 2'b01 && hold && !arm && !lock && !cal && !appr,
          $sformatf("preset %b hold %b arm %b lock %b cal %b appr %b", preset, hold, arm, lock, cal, appr));
    #(100000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;
    check_locked({"reset_in_", label}, 1250.0, LOCK_LIMIT_US);
  endtask

  task automatic case_forced();
    real        t_ps, lock_us;
    int         want, other;
    bit         seen;
    t_ps  = 1.0e6 / 900.0;
    want  = expected_band(t_ps);
    other = -1;
    for (int b = 0; b < 8; b++) if (b != want && line_fits(b, t_ps) && other < 0) other = b;
    fresh_start(900.0);
    reg_write(3'd1, 8'h80 | 8'(other));
    reg_write(3'd0, 8'h03);
    release_ps = $realtime;
    wait_lock(LOCK_LIMIT_US, lock_us);
    check("forced_band", lock && int'(band) == other,
          $sformatf("band %0d forced %0d (search gives %0d), lock %b", band, other, want, lock));
    reg_write(3'd1, 8'h00);
    reg_write(3'd2, 8'h80 | 8'd6);
    reg_write(3'd0, 8'h03);
    release_ps = $realtime;
    fork
      wait_state(ST_APPROACH, 3.0, seen);
      wait_lock(LOCK_LIMIT_US, lock_us);
    join
    check("forced_trim", lock && trim == 4'd6 && !seen,
          $sformatf("trim %0d, calibration %s, lock %b", trim, seen ? "ran" : "skipped", lock));
  endtask

  task automatic case_ref_stop();
    real lock_us, t_stop;
    fresh_start(1000.0);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(300000.0);
    t_stop = $realtime;
    source.stop();
    #(150000.0);
    check("ref_stop flags", !lock && hold && oob,
          $sformatf("lock %b hold %b oob %b 150 ns after the stop", lock, hold, oob));
    #(1000000.0);
    source.start();
    release_ps = $realtime;
    check_locked("ref_stop return", 1000.0, LOCK_LIMIT_US);
    check("ref_stop oob cleared", !oob, $sformatf("oob %b", oob));
  endtask

  task automatic case_slow_ref(input bit from_lock);
    real   lock_us;
    bit    held;
    string name;
    name = from_lock ? "ref_50MHz_from_lock" : "ref_50MHz_from_reset";
    fresh_start(1000.0);
    if (from_lock) wait_lock(LOCK_LIMIT_US, lock_us);
    else           #(1.0);
    source.set_freq_mhz(50.0);
    #(300000.0);
    held = 1'b1;
    for (int n = 0; n < 100; n++) begin
      #(30000.0);
      if (lock || !hold || !oob) held = 1'b0;
    end
    check({name, " held"}, held, $sformatf("lock %b hold %b oob %b over 3 us", lock, hold, oob));
    source.set_freq_mhz(1000.0);
    release_ps = $realtime;
    check_locked({name, " return"}, 1000.0, LOCK_LIMIT_US);
  endtask

  task automatic case_no_ref();
    fresh_start(1000.0);
    rst_n = 1'b0;
    source.stop();
    #(500000.0);
    rst_n = 1'b1;
    #(2000000.0);
    check("ref_absent", !lock && hold && oob && preset == 2'b01,
          $sformatf("lock %b hold %b oob %b preset %b", lock, hold, oob, preset));
  endtask

  task automatic case_restart();
    real lock_us;
    bit  seen;
    fresh_start(1000.0);
    wait_lock(LOCK_LIMIT_US, lock_us);
    reg_write(3'd0, 8'h03);
    release_ps = $realtime;
    wait_state(ST_SEARCH, 0.2, seen);
    check("restart reg", seen && !lock, "search entered after a restart write");
    check_locked("restart", 1000.0, LOCK_LIMIT_US);
  endtask

  // -------------------------------------------------------------------------
  // Runner
  // -------------------------------------------------------------------------

  int case_count = 0;

  task automatic run_case(input int id);
    bit stopped;
    stopped = 1'b0;
    fork
      begin
        case (id)
          0:  case_lock(750.0);
          1:  case_lock(1000.0);
          2:  case_lock(850.0);
          3:  case_band0_above();
          4:  case_probes();
          5:  case_trim_eps(1000.0, 0.05);
          6:  case_trim_eps(1000.0, 0.1);
          7:  case_trim_eps(780.0, 0.05);
          8:  case_trim_eps(780.0, 0.1);
          9:  case_trim_band_end(3, 1'b0);
          10: case_trim_band_end(3, 1'b1);
          11: case_trim_band_end(6, 1'b0);
          12: case_trim_band_end(6, 1'b1);
          13: case_cal_fail();
          14: case_phase_jump(0.45);
          15: case_phase_jump(-0.45);
          16: case_step_in_lock(1.02, "plus2pct");
          17: case_step_in_lock(1.25, "out_of_band");
          18: case_step_in_state(ST_SEARCH, "search");
          19: case_step_in_state(ST_CHECK_MIN, "check_min");
          20: case_step_in_state(ST_CHECK_MAX, "check_max");
          21: case_step_in_state(ST_APPROACH, "approach");
          22: case_step_in_state(ST_CAL_COUNT, "cal_count");
          23: case_step_in_state(ST_ACQUIRE, "acquire");
          24: case_step_in_state(ST_LOCKED, "locked");
          25: case_reset_in_state(ST_SEARCH, "search");
          26: case_reset_in_state(ST_CHECK_MIN, "check_min");
          27: case_reset_in_state(ST_CHECK_MAX, "check_max");
          28: case_reset_in_state(ST_APPROACH, "approach");
          29: case_reset_in_state(ST_CAL_COUNT, "cal_count");
          30: case_reset_in_state(ST_ACQUIRE, "acquire");
          31: case_reset_in_state(ST_LOCKED, "locked");
          32: case_forced();
          33: case_ref_stop();
          34: case_slow_ref(1'b0);
          35: case_slow_ref(1'b1);
          36: case_no_ref();
          37: case_restart();
          default: begin
            // band edges, 64 cases
            case_edge((id - 38) / 8, ((id - 38) / 4) % 2 == 1,
                      ((id - 38) % 4 == 0) ? -0.05 : ((id - 38) % 4 == 1) ? -0.01 :
                      ((id - 38) % 4 == 2) ?  0.01 : 0.05);
          end
        endcase
      end
      begin
        @(model.stop_run);
        stopped = 1'b1;
      end
    join_any
    disable fork;
    if (stopped) check($sformatf("case %0d model assertion", id), 1'b0, model.stop_reason);
  endtask

  initial begin
    int first_case, last_case;
    rst_n      = 1'b0;
    model_init = 1'b1;
    reg_we     = 1'b0;
    reg_addr   = 3'd0;
    reg_wdata  = 8'd0;
    first_case = 0;
    last_case  = 101;
    void'($value$plusargs("first=%d", first_case));
    void'($value$plusargs("last=%d", last_case));
    for (int id = first_case; id <= last_case; id++) run_case(id);
    $display("assertion reports (not stopping) = %0d", model.reports);
    $display("checks passed = %0d", passes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
