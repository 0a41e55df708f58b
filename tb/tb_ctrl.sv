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
  logic       win, ref_ok, ref_gap, vc_hi, vc_lo;
  logic [2:0] band;
  logic [3:0] trim;
  logic       cal, appr, hold, arm, samp_en, lock, oob, trim_fail;
  logic [1:0] preset;
  logic [3:0] reg_addr;
  logic       bias_ok;
  logic [7:0] reg_wdata, reg_rdata;
  logic       reg_we;

  refsrc source (.clk(ref_clk));

  dll_model model (
    .ref_clk(ref_clk), .init(model_init),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock),
    .s(s), .win(win), .clk_div(clk_div), .ref_ok(ref_ok), .ref_gap(ref_gap),
    .vc_hi(vc_hi), .vc_lo(vc_lo)
  );

  ctrl dut (
    .clk_div(clk_div), .rst_n(rst_n), .bias_ok(bias_ok), .s(s), .win(win), .ref_ok(ref_ok),
    .ref_gap(ref_gap), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock), .oob(oob), .trim_fail(trim_fail),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  // -------------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------------

  localparam real US_PS          = 1.0e6;
  localparam real SAMPLER_PS     = 3.0;    // the sampler's lead: taps seen against T - 3 ps
  localparam real LOCK_LIMIT_US  = 5.0;
  localparam real WINDOW_PS      = 25.0;
  localparam real I_CP8_UA       = 640.0;
  localparam int  LOSS_CYCLES    = 16;
  localparam real EPS_LOW        = 0.04;
  localparam real EPS_HIGH       = 0.1;

  localparam logic [3:0] ADDR_EVENTS = 4'd8;
  localparam int  EV_TIMEOUT      = 0;
  localparam int  EV_TRIM_RANGE   = 1;
  localparam int  EV_REFUSED      = 2;
  localparam int  EV_STEPPED      = 3;
  localparam int  EV_GAP          = 4;
  localparam int  EV_HALT         = 5;

  localparam logic [3:0] ST_RESET      = 4'd0;
  localparam logic [3:0] ST_SEARCH     = 4'd2;
  localparam logic [3:0] ST_CHECK_MIN  = 4'd3;
  localparam logic [3:0] ST_CHECK_MAX  = 4'd4;
  localparam logic [3:0] ST_APPROACH   = 4'd6;
  localparam logic [3:0] ST_CAL_COUNT  = 4'd10;
  localparam logic [3:0] ST_ACQ_PRESET = 4'd11;
  localparam logic [3:0] ST_ACQUIRE    = 4'd12;
  localparam logic [3:0] ST_LOCKED     = 4'd13;
  localparam logic [3:0] ST_REF_WAIT   = 4'd14;

  // -------------------------------------------------------------------------
  // Results
  // -------------------------------------------------------------------------

  int    failures = 0;
  int    passes   = 0;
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
    return line_ps(band_code, vc) > t_ps - SAMPLER_PS;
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
        if (b < 7 && !(7.0 * line_ps(b, 0.4) / 8.0 > t_ps - SAMPLER_PS)
            && !(9.0 * line_ps(b + 1, -0.4) / 8.0 > t_ps - SAMPLER_PS))
          return b + 1;
        return b;
      end
    end
    return -1;
  endfunction

  function automatic bit upper_span_for(input int band_code, input real t_ps);
    return 9.0 * line_ps(band_code, -0.4) / 8.0 > t_ps - SAMPLER_PS;
  endfunction

  // chord of the span: vc at its two ends
  function automatic real span_vc(input int band_code, input real t_ps, input bit span_end);
    real t_s;
    t_s = t_ps - SAMPLER_PS;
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

  task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge clk_div);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_div);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge clk_div);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // -------------------------------------------------------------------------
  // Case frame
  // -------------------------------------------------------------------------

  task automatic fresh_start(input real freq_mhz, input bit bias_late = 1'b0);
    rst_n      = 1'b0;
    bias_ok    = !bias_late;
    model_init = 1'b1;
    reg_we     = 1'b0;
    reg_addr   = 4'd0;
    reg_wdata  = 8'd0;
    model.cp.c_f_pf          = 5.0;
    model.cp.cal_scale       = 1.0;
    model.eps_check_stops    = 1'b1;
    source.jitter_ps         = 0.0;
    source.set_freq_mhz(freq_mhz);
    source.start();
    #(200000.0);
    model_init = 1'b0;
    #(50000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;
    if (!bias_late) repeat (3) @(posedge clk_div);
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
  // State entries
  // -------------------------------------------------------------------------

  int         entered [16];
  logic [3:0] state_before = 4'd0;

  always @(posedge clk_div) begin
    #1;
    if (dut.state != state_before) entered[dut.state]++;
    state_before = dut.state;
  end

  task automatic clear_entries();
    foreach (entered[i]) entered[i] = 0;
  endtask

  // -------------------------------------------------------------------------
  // Case table
  // -------------------------------------------------------------------------

  string table_rows  [$];
  int    table_lines [$];
  int    table_errors = 0;

  // row in hand
  string row_keys   [$];
  string row_values [$];
  bit    row_used   [$];
  string row_error;
  string line_words [$];

  string case_name, scenario, outcome;
  real   ref_mhz, limit_us, offset_pct, inset_pct, eps_set, cal_scale_set, jump_t, step_period;
  real   step_mhz, stop_us, stop_ns, drift_pct, back_pct, jitter_ps, c_f_set, bias_us;
  int    band_set, avoid_band, forced_band, forced_trim;
  bit    at_vmax, from_lock, searched;
  logic [3:0] target_state;
  real   probe_ratios [$];

  function automatic void row_fault(input string text);
    if (row_error == "") row_error = text;
  endfunction

  // words of a line, comment dropped
  function automatic void split_words(input string line);
    string word;
    line_words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      // Blanks are compared by code: Icarus takes "\r" in a literal as a plain r.
      if (line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) begin
        if (word.len() > 0) line_words.push_back(word);
        word = "";
      end else begin
        word = {word, line.substr(i, i)};
      end
    end
    if (word.len() > 0) line_words.push_back(word);
  endfunction

  function automatic string setting(input string key);
    foreach (row_keys[i]) if (row_keys[i] == key) begin
      row_used[i] = 1'b1;
      return row_values[i];
    end
    row_fault({"no ", key});
    return "";
  endfunction

  function automatic bit has_setting(input string key);
    foreach (row_keys[i]) if (row_keys[i] == key) return 1'b1;
    return 1'b0;
  endfunction

  // a number with nothing after it
  function automatic real number(input string key, input string text);
    real   value;
    string rest;
    rest  = "";
    value = 0.0;
    if ($sscanf(text, "%f%s", value, rest) != 1) row_fault({key, " is not a number: ", text});
    return value;
  endfunction

  function automatic real real_setting(input string key);
    return number(key, setting(key));
  endfunction

  function automatic int int_setting(input string key, input int low, input int high);
    string text, rest;
    int    value;
    text  = setting(key);
    rest  = "";
    value = low;
    if ($sscanf(text, "%d%s", value, rest) != 1 || value < low || value > high)
      row_fault($sformatf("%s is not an integer from %0d to %0d: %s", key, low, high, text));
    return value;
  endfunction

  function automatic bit end_setting();
    string text;
    text = setting("end");
    if (text != "vmin" && text != "vmax") row_fault({"end is not vmin or vmax: ", text});
    return text == "vmax";
  endfunction

  function automatic logic [3:0] state_setting();
    string text;
    text = setting("state");
    if (text == "search")    return ST_SEARCH;
    if (text == "check_min") return ST_CHECK_MIN;
    if (text == "check_max") return ST_CHECK_MAX;
    if (text == "approach")  return ST_APPROACH;
    if (text == "cal_count") return ST_CAL_COUNT;
    if (text == "acquire")   return ST_ACQUIRE;
    if (text == "locked")    return ST_LOCKED;
    row_fault({"unknown state ", text});
    return ST_RESET;
  endfunction

  function automatic void ratio_setting();
    string text, item;
    text = setting("ratios");
    probe_ratios.delete();
    item = "";
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == ",") begin
        probe_ratios.push_back(number("ratios", item));
        if (probe_ratios[$] <= 0.0) row_fault({"ratios holds a ratio not above 0: ", item});
        item = "";
      end else begin
        item = {item, text.substr(i, i)};
      end
    end
  endfunction

  // the outcome named must be one that the scenario checks
  function automatic void outcome_setting(input string first, input string second = "");
    outcome = setting("expect");
    if (outcome != first && (second == "" || outcome != second))
      row_fault($sformatf("%s can not check expect=%s", scenario, outcome));
    searched = (outcome != "lock_any_band");
  endfunction

  // Settles one row into the case variables; row_error tells what was wrong.
  function automatic void read_row(input string line);
    int    cut;
    string word;
    row_error = "";
    row_keys.delete();
    row_values.delete();
    row_used.delete();
    split_words(line);
    if (line_words.size() < 3) begin
      row_fault("a row needs a name, a scenario and settings");
      return;
    end
    case_name = line_words[0];
    scenario  = line_words[1];
    for (int w = 2; w < line_words.size(); w++) begin
      word = line_words[w];
      cut  = -1;
      for (int i = 0; i < word.len() && cut < 0; i++) if (word[i] == "=") cut = i;
      if (cut < 1 || cut == word.len() - 1) begin
        row_fault({"not key=value: ", word});
        return;
      end
      if (has_setting(word.substr(0, cut - 1))) row_fault({"repeated key ", word});
      row_keys.push_back(word.substr(0, cut - 1));
      row_values.push_back(word.substr(cut + 1, word.len() - 1));
      row_used.push_back(1'b0);
    end

    avoid_band = -1;
    if (scenario == "lock") begin
      ref_mhz  = real_setting("ref_mhz");
      limit_us = real_setting("limit_us");
      outcome_setting("lock", "lock_any_band");
    end else if (scenario == "band_edge") begin
      band_set   = int_setting("band", 0, 7);
      at_vmax    = end_setting();
      offset_pct = real_setting("offset_pct");
      limit_us   = real_setting("limit_us");
      if (has_setting("avoid_band")) avoid_band = int_setting("avoid_band", 0, 7);
      outcome_setting("lock", "lock_or_oob");
    end else if (scenario == "probes") begin
      ref_mhz = real_setting("ref_mhz");
      ratio_setting();
      outcome_setting("late_if_longer");
    end else if (scenario == "trim_eps") begin
      ref_mhz  = real_setting("ref_mhz");
      eps_set  = real_setting("eps");
      limit_us = real_setting("limit_us");
      outcome_setting("lock_count");
    end else if (scenario == "trim_band_end") begin
      band_set  = int_setting("forced_band", 0, 7);
      at_vmax   = end_setting();
      inset_pct = real_setting("inset_pct");
      limit_us  = real_setting("limit_us");
      outcome_setting("count");
    end else if (scenario == "cal_fail") begin
      ref_mhz       = real_setting("ref_mhz");
      cal_scale_set = real_setting("cal_scale");
      outcome_setting("trim_fail");
    end else if (scenario == "phase_jump") begin
      ref_mhz  = real_setting("ref_mhz");
      jump_t   = real_setting("jump_t");
      limit_us = real_setting("limit_us");
      outcome_setting("relock");
    end else if (scenario == "step_in_lock") begin
      ref_mhz     = real_setting("ref_mhz");
      step_period = real_setting("step_period");
      limit_us    = real_setting("limit_us");
      outcome_setting("lock", "lock_any_band");
    end else if (scenario == "step_in_state") begin
      ref_mhz      = real_setting("ref_mhz");
      target_state = state_setting();
      step_mhz     = real_setting("step_mhz");
      limit_us     = real_setting("limit_us");
      outcome_setting("lock", "lock_any_band");
    end else if (scenario == "reset_in_state") begin
      ref_mhz      = real_setting("ref_mhz");
      target_state = state_setting();
      limit_us     = real_setting("limit_us");
      outcome_setting("lock", "lock_any_band");
    end else if (scenario == "forced") begin
      ref_mhz     = real_setting("ref_mhz");
      forced_band = (setting("forced_band") == "other") ? -1 : int_setting("forced_band", 0, 7);
      forced_trim = int_setting("forced_trim", 0, 15);
      limit_us    = real_setting("limit_us");
      outcome_setting("forced_lock");
    end else if (scenario == "ref_stop") begin
      ref_mhz  = real_setting("ref_mhz");
      stop_us  = real_setting("stop_us");
      limit_us = real_setting("limit_us");
      outcome_setting("oob_then_lock");
    end else if (scenario == "slow_ref") begin
      ref_mhz  = real_setting("ref_mhz");
      step_mhz = real_setting("step_mhz");
      limit_us = real_setting("limit_us");
      if (setting("start") == "lock")       from_lock = 1'b1;
      else if (setting("start") == "reset") from_lock = 1'b0;
      else row_fault({"start is not reset or lock: ", setting("start")});
      outcome_setting("oob_then_lock");
    end else if (scenario == "no_ref") begin
      ref_mhz = real_setting("ref_mhz");
      outcome_setting("oob");
    end else if (scenario == "restart") begin
      ref_mhz  = real_setting("ref_mhz");
      limit_us = real_setting("limit_us");
      outcome_setting("lock", "lock_any_band");
    end else if (scenario == "forced_bad_band") begin
      ref_mhz     = real_setting("ref_mhz");
      forced_band = int_setting("forced_band", 0, 7);
      limit_us    = real_setting("limit_us");
      outcome_setting("forced_oob");
    end else if (scenario == "forced_trim") begin
      ref_mhz     = real_setting("ref_mhz");
      forced_trim = int_setting("forced_trim", 0, 15);
      limit_us    = real_setting("limit_us");
      outcome_setting("forced_trim_flag");
    end else if (scenario == "acq_timeout") begin
      ref_mhz   = real_setting("ref_mhz");
      jitter_ps = real_setting("jitter_ps");
      limit_us  = real_setting("limit_us");
      outcome_setting("timeout_flag");
    end else if (scenario == "vc_drift") begin
      ref_mhz   = real_setting("ref_mhz");
      drift_pct = real_setting("drift_pct");
      back_pct  = has_setting("back_pct") ? real_setting("back_pct") : 0.0;
      limit_us  = real_setting("limit_us");
      outcome_setting("band_step", "step_refused");
      if (outcome == "band_step" && back_pct != 0.0) outcome = "step_then_refused";
    end else if (scenario == "reset_oob") begin
      ref_mhz  = real_setting("ref_mhz");
      limit_us = real_setting("limit_us");
      outcome_setting("oob_until_search");
    end else if (scenario == "approach_top") begin
      ref_mhz   = real_setting("ref_mhz");
      c_f_set   = real_setting("c_f_pf");
      limit_us  = real_setting("limit_us");
      outcome_setting("lock_no_report");
    end else if (scenario == "ref_gap") begin
      ref_mhz  = real_setting("ref_mhz");
      stop_ns  = real_setting("stop_ns");
      limit_us = real_setting("limit_us");
      outcome_setting("reacquire", "research");
    end else if (scenario == "bias_late") begin
      ref_mhz  = real_setting("ref_mhz");
      bias_us  = real_setting("bias_us");
      limit_us = real_setting("limit_us");
      outcome_setting("held_then_lock");
    end else begin
      row_fault({"unknown scenario ", scenario});
      return;
    end

    foreach (row_used[i]) if (!row_used[i]) row_fault({"key not used by ", scenario, ": ", row_keys[i]});
    if (has_setting("ref_mhz") && ref_mhz <= 0.0) row_fault("ref_mhz not above 0");
    if (has_setting("step_mhz") && step_mhz <= 0.0) row_fault("step_mhz not above 0");
    if (has_setting("limit_us") && limit_us <= 0.0) row_fault("limit_us not above 0");
    if (has_setting("eps") && eps_set <= 0.0) row_fault("eps not above 0");
    if (has_setting("cal_scale") && cal_scale_set <= 0.0) row_fault("cal_scale not above 0");
    if (has_setting("step_period") && step_period <= 0.0) row_fault("step_period not above 0");
    if (has_setting("stop_us") && stop_us <= 0.0) row_fault("stop_us not above 0");
    if (has_setting("stop_ns") && stop_ns <= 0.0) row_fault("stop_ns not above 0");
    if (has_setting("jitter_ps") && jitter_ps < 0.0) row_fault("jitter_ps below 0");
    if (has_setting("c_f_pf") && c_f_set <= 0.0) row_fault("c_f_pf not above 0");
    if (has_setting("bias_us") && bias_us <= 0.0) row_fault("bias_us not above 0");
    if (has_setting("drift_pct") && drift_pct == 0.0) row_fault("drift_pct is 0");
  endfunction

  // Reads and checks every row before any case runs. A missing file, a
  // garbled row or a table without its end row fails the bench.
  task automatic load_table(input string path);
    int    fd, line_number, ended;
    string line, names [$];
    fd = $fopen(path, "r");
    if (fd == 0) begin
      check("case table", 1'b0, {"can not read ", path});
      table_errors++;
      return;
    end
    line_number = 0;
    ended       = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      split_words(line);
      if (line_words.size() == 0) continue;
      if (ended) begin
        check("case table", 1'b0, $sformatf("%s line %0d: row after the end row", path, line_number));
        table_errors++;
      end else if (line_words.size() == 1 && line_words[0] == "end") begin
        ended = 1;
      end else begin
        table_rows.push_back(line);
        table_lines.push_back(line_number);
      end
    end
    $fclose(fd);
    if (!ended) begin
      check("case table", 1'b0, {path, ": no end row, the table is truncated"});
      table_errors++;
    end
    foreach (table_rows[id]) begin
      read_row(table_rows[id]);
      foreach (names[i]) if (names[i] == case_name) row_fault({"repeated name ", case_name});
      names.push_back(case_name);
      if (row_error != "") begin
        check("case table", 1'b0, $sformatf("%s line %0d: %s", path, table_lines[id], row_error));
        table_errors++;
      end
    end
  endtask

  // -------------------------------------------------------------------------
  // Cases
  // -------------------------------------------------------------------------

  task automatic case_lock(input string name, input real freq_mhz, input real limit_us, input bit searched);
    fresh_start(freq_mhz);
    check_locked(name, 1.0e6 / freq_mhz, limit_us, searched);
  endtask

  // a search that finds no band must end in oob, in place of the lock
  task automatic case_edge(input string name, input int band_code, input bit top, input real offset_pct,
                           input real limit_us, input bit oob_allowed, input int avoid_band);
    real t_ps, lock_us;
    int  want;
    t_ps = line_ps(band_code, top ? 0.4 : -0.4) * (1.0 + offset_pct / 100.0);
    want = expected_band(t_ps);
    fresh_start(1.0e6 / t_ps);
    if (want >= 0 || !oob_allowed) begin
      check_locked(name, t_ps, limit_us);
    end else begin
      wait_lock(6.0, lock_us);
      check({name, " out of band"}, lock_us < 0.0 && oob,
            $sformatf("T = %0.1f ps, oob %b, lock at %0.3f us", t_ps, oob, lock_us));
    end
    if (avoid_band >= 0)
      check($sformatf("%s not band %0d", name, avoid_band), int'(band) != avoid_band, $sformatf("band %0d", band));
  endtask

  task automatic case_probes(input string name, input real freq_mhz);
    logic [7:0] data;
    real        t_ps;
    fresh_start(freq_mhz);
    reg_write(4'd0, 8'h00);
    for (int b = 0; b < 8; b++) begin
      foreach (probe_ratios[i]) begin
        t_ps = line_ps(b, 0.0) / probe_ratios[i];
        source.set_freq_mhz(1.0e6 / t_ps);
        #(300000.0);
        reg_write(4'd3, 8'(b));
        data = 8'h00;
        for (int n = 0; n < 40 && !data[7]; n++) reg_read(4'd3, data);
        check($sformatf("%s_b%0d_D%0.2fT", name, b, probe_ratios[i]),
              data[7] && data[6] == (probe_ratios[i] > 1.0),
              $sformatf("done %b, late %b", data[7], data[6]));
      end
    end
  endtask

  task automatic case_trim_eps(input string name, input real freq_mhz, input real eps, input real limit_us);
    real        t_ps, want_dn;
    int         b;
    logic [7:0] data;
    t_ps = 1.0e6 / freq_mhz;
    b    = expected_band(t_ps);
    fresh_start(freq_mhz);
    model.cp.c_f_pf = c_f_for_eps(b, t_ps, eps);
    want_dn = expected_delta_n(b, t_ps);
    check_locked(name, t_ps, limit_us);
    reg_read(4'd6, data);
    check({name, " count"}, $itor(data) - want_dn <= 1.0 && want_dn - $itor(data) <= 1.0,
          $sformatf("Delta N %0d, model %0.2f, %s span, C_f %0.2f pF", data, want_dn,
                    upper_span_for(b, t_ps) ? "upper" : "lower", model.cp.c_f_pf));
  endtask

  task automatic case_trim_band_end(input string name, input int band_code, input bit top, input real inset_pct,
                                    input real limit_us);
    real        t_ps, range_ps, want_dn, lock_us, inset;
    logic [7:0] data;
    range_ps = line_ps(band_code, 0.4) - line_ps(band_code, -0.4);
    inset    = inset_pct / 100.0;
    t_ps     = top ? line_ps(band_code, 0.4) - inset * range_ps : line_ps(band_code, -0.4) + inset * range_ps;
    fresh_start(1.0e6 / t_ps);
    reg_write(4'd1, 8'h80 | 8'(band_code));
    reg_write(4'd0, 8'h03);
    release_ps = $realtime;
    want_dn = expected_delta_n(band_code, t_ps);
    wait_lock(limit_us, lock_us);
    reg_read(4'd6, data);
    check({name, " count"}, $itor(data) - want_dn <= 1.0 && want_dn - $itor(data) <= 1.0,
          $sformatf("Delta N %0d, model %0.2f, %s span, lock %b, eps %0.4f", data, want_dn,
                    upper_span_for(band_code, t_ps) ? "upper" : "lower", lock, model.eps_at_lock));
  endtask

  task automatic case_cal_fail(input string name, input real freq_mhz, input real cal_scale);
    bit   seen;
    real  lock_us;
    fresh_start(freq_mhz);
    model.cp.cal_scale    = cal_scale;
    model.eps_check_stops = 1'b0;
    seen = 1'b0;
    for (int n = 0; n < 2000 && !seen; n++) begin
      #(2000.0);
      seen = trim_fail;
    end
    check({name, " flagged"}, seen && !lock, $sformatf("trim_fail %b, lock %b, state %0d", trim_fail,
                                                      lock, dut.state));
    wait_state(ST_SEARCH, 1.0, seen);
    check({name, " restarts search"}, seen, "search entered after trim_fail");
    wait_lock(4.0, lock_us);
    check({name, " never locks"}, lock_us < 0.0, $sformatf("lock at %0.3f us", lock_us));
  endtask

  task automatic case_phase_jump(input string name, input real freq_mhz, input real fraction,
                                 input real limit_us);
    real lock_us, t_jump;
    int  misses_before;
    bit  dropped;
    fresh_start(freq_mhz);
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
    wait_lock(limit_us, lock_us);
    check({name, " relock"}, lock, $sformatf("loss of lock %s, locked %b %0.3f us after the jump",
                                             dropped ? "flagged" : "not flagged", lock,
                                             ($realtime - t_jump) / US_PS));
    check({name, " lock rule"}, rule_misses == misses_before,
          $sformatf("%0d clk_div checks disagree with the 4-of-8 rule", rule_misses - misses_before));
  endtask

  task automatic case_step_in_lock(input string name, input real freq_mhz, input real ratio,
                                   input real limit_us, input bit searched);
    real lock_us, t_new_ps;
    fresh_start(freq_mhz);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(300000.0);
    t_new_ps = 1.0e6 / freq_mhz * ratio;
    source.set_freq_mhz(1.0e6 / t_new_ps);
    release_ps = $realtime;
    // a lock seen just after the step is the old one: wait out the 4-of-8
    // window and the synchroniser before looking
    repeat (LOSS_CYCLES) @(posedge clk_div);
    check_locked(name, t_new_ps, limit_us, searched);
  endtask

  task automatic case_step_in_state(input string name, input real freq_mhz, input logic [3:0] target,
                                    input real step_mhz, input real limit_us, input bit searched);
    bit  seen;
    fresh_start(freq_mhz);
    wait_state(target, 6.0, seen);
    check({name, " reached"}, seen, $sformatf("state %0d", target));
    source.set_freq_mhz(step_mhz);
    release_ps = $realtime;
    repeat (LOSS_CYCLES) @(posedge clk_div);
    check_locked(name, 1.0e6 / step_mhz, limit_us, searched);
  endtask

  task automatic case_reset_in_state(input string name, input real freq_mhz, input logic [3:0] target,
                                     input real limit_us, input bit searched);
    bit seen;
    fresh_start(freq_mhz);
    wait_state(target, 6.0, seen);
    check({name, " reached"}, seen, $sformatf("state %0d", target));
    #(3000.0);
    rst_n = 1'b0;
    #(1000.0);
    check({name, " outputs"},
          preset == 2'b01 && hold && !arm && !lock && !cal && !appr,
          $sformatf("preset %b hold %b arm %b lock %b cal %b appr %b", preset, hold, arm, lock, cal, appr));
    #(100000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;
    check_locked(name, 1.0e6 / freq_mhz, limit_us, searched);
  endtask

  // forced_band -1 takes the first band other than the searched one that holds T
  task automatic case_forced(input string name, input real freq_mhz, input int forced_band,
                             input int forced_trim, input real limit_us);
    real t_ps, lock_us;
    int  want, other;
    t_ps  = 1.0e6 / freq_mhz;
    want  = expected_band(t_ps);
    other = forced_band;
    if (other < 0)
      for (int b = 0; b < 8; b++) if (b != want && line_fits(b, t_ps) && other < 0) other = b;
    fresh_start(freq_mhz);
    reg_write(4'd1, 8'h80 | 8'(other));
    reg_write(4'd0, 8'h03);
    release_ps = $realtime;
    wait_lock(limit_us, lock_us);
    check({name, "_band"}, lock && int'(band) == other,
          $sformatf("band %0d forced %0d (search gives %0d), lock %b", band, other, want, lock));
    reg_write(4'd1, 8'h00);
    reg_write(4'd2, 8'h80 | 8'(forced_trim));
    release_ps = $realtime;
    clear_entries();
    wait_lock(limit_us, lock_us);
    check({name, "_trim"}, lock && int'(trim) == forced_trim && entered[ST_CAL_COUNT] > 0,
          $sformatf("trim %0d, %0d calibration counts, lock %b", trim, entered[ST_CAL_COUNT], lock));
  endtask

  task automatic case_ref_stop(input string name, input real freq_mhz, input real stop_us, input real limit_us);
    real lock_us;
    fresh_start(freq_mhz);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(300000.0);
    source.stop();
    #(150000.0);
    check({name, " flags"}, !lock && hold && oob,
          $sformatf("lock %b hold %b oob %b 150 ns after the stop", lock, hold, oob));
    #(stop_us * US_PS);
    source.start();
    release_ps = $realtime;
    check_locked({name, " return"}, 1.0e6 / freq_mhz, limit_us);
    check({name, " oob cleared"}, !oob, $sformatf("oob %b", oob));
  endtask

  task automatic case_slow_ref(input string name, input real freq_mhz, input bit from_lock, input real step_mhz,
                               input real limit_us);
    real lock_us;
    bit  held;
    fresh_start(freq_mhz);
    if (from_lock) wait_lock(LOCK_LIMIT_US, lock_us);
    else           #(1.0);
    source.set_freq_mhz(step_mhz);
    #(300000.0);
    held = 1'b1;
    for (int n = 0; n < 100; n++) begin
      #(30000.0);
      if (lock || !hold || !oob) held = 1'b0;
    end
    check({name, " held"}, held, $sformatf("lock %b hold %b oob %b over 3 us", lock, hold, oob));
    source.set_freq_mhz(freq_mhz);
    release_ps = $realtime;
    check_locked({name, " return"}, 1.0e6 / freq_mhz, limit_us);
  endtask

  task automatic case_no_ref(input string name, input real freq_mhz);
    fresh_start(freq_mhz);
    rst_n = 1'b0;
    source.stop();
    #(500000.0);
    rst_n = 1'b1;
    #(2000000.0);
    check(name, !lock && hold && oob && preset == 2'b01,
          $sformatf("lock %b hold %b oob %b preset %b", lock, hold, oob, preset));
  endtask

  task automatic case_restart(input string name, input real freq_mhz, input real limit_us, input bit searched);
    real lock_us;
    bit  seen;
    fresh_start(freq_mhz);
    wait_lock(LOCK_LIMIT_US, lock_us);
    reg_write(4'd0, 8'h03);
    release_ps = $realtime;
    wait_state(ST_SEARCH, 0.2, seen);
    check({name, " reg"}, seen && !lock, "search entered after a restart write");
    check_locked(name, 1.0e6 / freq_mhz, limit_us, searched);
  endtask

  // A forced band that can't hold T must stop at its end checks with oob,
  // and stay stopped until the next register write.
  task automatic case_forced_bad_band(input string name, input real freq_mhz, input int forced_band,
                                      input real limit_us);
    real        lock_us, t_end;
    logic [7:0] events;
    bit         halted;
    fresh_start(freq_mhz);
    reg_write(4'd1, 8'h80 | 8'(forced_band));
    release_ps = $realtime;
    t_end  = $realtime + limit_us * US_PS;
    halted = 1'b0;
    while ($realtime < t_end && !halted) begin
      #(50000.0);
      reg_read(ADDR_EVENTS, events);
      halted = events[EV_HALT];
    end
    check({name, " stopped"}, halted && oob && !lock && !trim_fail,
          $sformatf("stop flag %b oob %b lock %b trim_fail %b, %0.3f us after the write", halted, oob, lock,
                    trim_fail, ($realtime - release_ps) / US_PS));
    clear_entries();
    wait_lock(2.0, lock_us);
    check({name, " no retry"}, lock_us < 0.0 && entered[ST_CHECK_MIN] == 0 && entered[ST_SEARCH] == 0 && oob
          && !trim_fail,
          $sformatf("%0d end checks and %0d searches in 2 us, oob %b trim_fail %b, lock at %0.3f us",
                    entered[ST_CHECK_MIN], entered[ST_SEARCH], oob, trim_fail, lock_us));
    reg_write(4'd1, 8'h00);
    release_ps = $realtime;
    check_locked({name, " cleared"}, 1.0e6 / freq_mhz, limit_us);
  endtask

  // A forced trim runs the calibration count, and flags a code whose gain is
  // outside 0.04 to 0.1 of the count's.
  task automatic case_forced_trim(input string name, input real freq_mhz, input int forced_trim,
                                  input real limit_us);
    real        lock_us, eps_now;
    logic [7:0] events;
    bit         outside;
    fresh_start(freq_mhz);
    model.eps_check_stops = 1'b0;
    reg_write(4'd2, 8'h80 | 8'(forced_trim));
    release_ps = $realtime;
    clear_entries();
    wait_lock(limit_us, lock_us);
    #(200000.0);
    eps_now = model.eps_at(int'(band), model.vc_v, model.i_cp_ua);
    outside = eps_now < EPS_LOW || eps_now > EPS_HIGH;
    reg_read(ADDR_EVENTS, events);
    check({name, " lock"}, lock && int'(trim) == forced_trim && entered[ST_CAL_COUNT] > 0,
          $sformatf("lock %b trim %0d, %0d calibration counts", lock, trim, entered[ST_CAL_COUNT]));
    check({name, " range flag"}, events[EV_TRIM_RANGE] == outside,
          $sformatf("flag %b, eps in lock %0.4f", events[EV_TRIM_RANGE], eps_now));
  endtask

  task automatic case_acq_timeout(input string name, input real freq_mhz, input real jitter,
                                  input real limit_us);
    real        t_end;
    logic [7:0] events;
    bit         ever_locked;
    fresh_start(freq_mhz);
    source.jitter_ps = jitter;
    t_end       = $realtime + limit_us * US_PS;
    events      = 8'h00;
    ever_locked = 1'b0;
    while ($realtime < t_end && !events[EV_TIMEOUT]) begin
      #(50000.0);
      if (lock) ever_locked = 1'b1;
      reg_read(ADDR_EVENTS, events);
    end
    check(name, events[EV_TIMEOUT] && !ever_locked,
          $sformatf("timeout flag %b, lock seen %b, %0.3f us", events[EV_TIMEOUT], ever_locked,
                    ($realtime - release_ps) / US_PS));
  endtask

  // period moved in 0.5 % steps that the loop tracks in lock
  task automatic drift_period(input real t_from_ps, input real t_to_ps);
    real t_ps;
    int  steps;
    steps = int'($ceil((t_to_ps > t_from_ps ? t_to_ps / t_from_ps : t_from_ps / t_to_ps) - 1.0) / 0.005);
    if (steps < 1) steps = 1;
    for (int n = 1; n <= steps; n++) begin
      t_ps = t_from_ps + (t_to_ps - t_from_ps) * n / steps;
      source.set_freq_mhz(1.0e6 / t_ps);
      #(100000.0);
    end
  endtask

  task automatic case_vc_drift(input string name, input real freq_mhz, input real drift_pct,
                               input real back_pct, input real limit_us, input string outcome);
    real        lock_us, t_start, t_drift, t_back;
    int         first_band, want;
    logic [7:0] events;
    t_start = 1.0e6 / freq_mhz;
    t_drift = t_start * (1.0 + drift_pct / 100.0);
    t_back  = t_drift * (1.0 + back_pct / 100.0);
    fresh_start(freq_mhz);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(300000.0);
    first_band = int'(band);
    reg_write(ADDR_EVENTS, 8'h1f);
    clear_entries();
    drift_period(t_start, t_drift);
    #(1000000.0);
    if (back_pct != 0.0) begin
      wait_lock(limit_us, lock_us);
      drift_period(t_drift, t_back);
      #(1000000.0);
    end
    wait_lock(limit_us, lock_us);
    reg_read(ADDR_EVENTS, events);
    want = (outcome == "step_refused") ? first_band : first_band + (drift_pct > 0.0 ? 1 : -1);
    check({name, " band"}, lock && int'(band) == want && entered[ST_SEARCH] == 0,
          $sformatf("lock %b band %0d from %0d (want %0d), vc %0.3f V, %0d searches", lock, band, first_band,
                    want, model.vc_v, entered[ST_SEARCH]));
    check({name, " flags"}, events[EV_STEPPED] == (outcome != "step_refused")
          && events[EV_REFUSED] == (outcome != "band_step"),
          $sformatf("stepped %b refused %b", events[EV_STEPPED], events[EV_REFUSED]));
  endtask

  // oob high from reset release until the search starts, with the reference
  // running at the release and with it arriving later
  task automatic watch_oob(input real limit_us, output bit dropped, output bit searched_seen);
    real t_end;
    t_end         = $realtime + limit_us * US_PS;
    dropped       = 1'b0;
    searched_seen = 1'b0;
    while ($realtime < t_end && !searched_seen) begin
      #(100.0);
      if (dut.state == ST_SEARCH) searched_seen = 1'b1;
      else if (oob !== 1'b1)      dropped = 1'b1;
    end
  endtask

  task automatic case_reset_oob(input string name, input real freq_mhz, input real limit_us);
    bit dropped, searched_seen;
    fresh_start(freq_mhz);
    rst_n = 1'b0;
    #(100000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;
    watch_oob(2.0, dropped, searched_seen);
    check({name, " with reference"}, !dropped && searched_seen,
          $sformatf("oob fell %b before the search, search reached %b", dropped, searched_seen));
    rst_n = 1'b0;
    source.stop();
    #(500000.0);
    rst_n = 1'b1;
    fork
      watch_oob(3.0, dropped, searched_seen);
      begin
        #(1000000.0);
        source.start();
      end
    join
    check({name, " reference later"}, !dropped && searched_seen,
          $sformatf("oob fell %b before the search, search reached %b", dropped, searched_seen));
    release_ps = $realtime;
    check_locked(name, 1.0e6 / freq_mhz, limit_us);
  endtask

  // A small C_f speeds the approach ramp, and a reference at the top of the
  // slowest band puts the start event high, so the ramp runs into the clamp.
  task automatic case_approach_top(input string name, input real freq_mhz, input real c_f,
                                   input real limit_us);
    real lock_us;
    int  reports_before;
    fresh_start(freq_mhz);
    model.cp.c_f_pf = c_f;
    reports_before = model.reports;
    rst_n = 1'b0;
    #(50000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;
    wait_lock(limit_us, lock_us);
    #(200000.0);
    check(name, lock && model.reports == reports_before,
          $sformatf("lock %b at %0.3f us, band %0d, %0d vc reports, approach %0d steps", lock, lock_us, band,
                    model.reports - reports_before, dut.n_approach));
  endtask

  // Pump held and lock cleared on the first missing edge; a stop under the
  // refdet time base re-acquires in the same band, a longer one searches.
  task automatic case_ref_gap(input string name, input real freq_mhz, input real stop_ns, input real limit_us,
                              input bit long_stop);
    real        lock_us, vc_before, vc_during;
    int         first_band;
    bit         cleared;
    logic [7:0] events;
    fresh_start(freq_mhz);
    wait_lock(LOCK_LIMIT_US, lock_us);
    #(300000.0);
    first_band = int'(band);
    reg_write(ADDR_EVENTS, 8'h1f);
    clear_entries();
    source.stop();
    @(posedge ref_gap);
    #(100.0);
    cleared   = !lock && hold;
    vc_before = model.vc_v;
    #(stop_ns * 1000.0);
    source.start();
    release_ps = $realtime;
    // the pump brings vc up to date on the first edge back
    @(posedge ref_clk);
    #1;
    vc_during = model.vc_v;
    check({name, " held"}, cleared && vc_during - vc_before < 0.01 && vc_before - vc_during < 0.01,
          $sformatf("lock %b hold %b on the gap, vc %0.3f to %0.3f V over the stop", lock, hold, vc_before,
                    vc_during));
    repeat (LOSS_CYCLES) @(posedge clk_div);
    wait_lock(limit_us, lock_us);
    reg_read(ADDR_EVENTS, events);
    if (long_stop)
      check({name, " return"}, lock && entered[ST_SEARCH] > 0,
            $sformatf("lock %b at %0.3f us, %0d searches", lock, lock_us, entered[ST_SEARCH]));
    else
      check({name, " return"}, lock && entered[ST_SEARCH] == 0 && entered[ST_ACQ_PRESET] > 0
            && int'(band) == first_band && events[EV_GAP],
            $sformatf("lock %b at %0.3f us, band %0d from %0d, %0d searches, %0d re-acquisitions, flag %b",
                      lock, lock_us, band, first_band, entered[ST_SEARCH], entered[ST_ACQ_PRESET],
                      events[EV_GAP]));
  endtask

  task automatic case_bias_late(input string name, input real freq_mhz, input real bias_us, input real limit_us);
    bit held;
    fresh_start(freq_mhz, 1'b1);
    held = 1'b1;
    for (int n = 0; n < 100; n++) begin
      #(bias_us * US_PS / 100.0);
      if (dut.state != ST_RESET || !hold || lock || preset != 2'b01 || cal || appr || arm) held = 1'b0;
    end
    check({name, " held"}, held, $sformatf("state %0d hold %b preset %b over %0.1f us without bias", dut.state,
                                           hold, preset, bias_us));
    bias_ok    = 1'b1;
    release_ps = $realtime;
    check_locked(name, 1.0e6 / freq_mhz, limit_us);
  endtask

  // -------------------------------------------------------------------------
  // Runner
  // -------------------------------------------------------------------------

  task automatic run_case(input int id);
    bit stopped;
    stopped = 1'b0;
    read_row(table_rows[id]);
    fork
      begin
        if      (scenario == "lock")           case_lock(case_name, ref_mhz, limit_us, searched);
        else if (scenario == "band_edge")      case_edge(case_name, band_set, at_vmax, offset_pct, limit_us,
                                                         outcome == "lock_or_oob", avoid_band);
        else if (scenario == "probes")         case_probes(case_name, ref_mhz);
        else if (scenario == "trim_eps")       case_trim_eps(case_name, ref_mhz, eps_set, limit_us);
        else if (scenario == "trim_band_end")  case_trim_band_end(case_name, band_set, at_vmax, inset_pct,
                                                                  limit_us);
        else if (scenario == "cal_fail")       case_cal_fail(case_name, ref_mhz, cal_scale_set);
        else if (scenario == "phase_jump")     case_phase_jump(case_name, ref_mhz, jump_t, limit_us);
        else if (scenario == "step_in_lock")   case_step_in_lock(case_name, ref_mhz, step_period, limit_us,
                                                                 searched);
        else if (scenario == "step_in_state")  case_step_in_state(case_name, ref_mhz, target_state, step_mhz,
                                                                  limit_us, searched);
        else if (scenario == "reset_in_state") case_reset_in_state(case_name, ref_mhz, target_state, limit_us,
                                                                   searched);
        else if (scenario == "forced")         case_forced(case_name, ref_mhz, forced_band, forced_trim,
                                                           limit_us);
        else if (scenario == "ref_stop")       case_ref_stop(case_name, ref_mhz, stop_us, limit_us);
        else if (scenario == "slow_ref")       case_slow_ref(case_name, ref_mhz, from_lock, step_mhz, limit_us);
        else if (scenario == "no_ref")         case_no_ref(case_name, ref_mhz);
        else if (scenario == "restart")        case_restart(case_name, ref_mhz, limit_us, searched);
        else if (scenario == "forced_bad_band") case_forced_bad_band(case_name, ref_mhz, forced_band, limit_us);
        else if (scenario == "forced_trim")    case_forced_trim(case_name, ref_mhz, forced_trim, limit_us);
        else if (scenario == "acq_timeout")    case_acq_timeout(case_name, ref_mhz, jitter_ps, limit_us);
        else if (scenario == "vc_drift")       case_vc_drift(case_name, ref_mhz, drift_pct, back_pct, limit_us,
                                                             outcome);
        else if (scenario == "reset_oob")      case_reset_oob(case_name, ref_mhz, limit_us);
        else if (scenario == "approach_top")   case_approach_top(case_name, ref_mhz, c_f_set, limit_us);
        else if (scenario == "ref_gap")        case_ref_gap(case_name, ref_mhz, stop_ns, limit_us,
                                                            outcome == "research");
        else if (scenario == "bias_late")      case_bias_late(case_name, ref_mhz, bias_us, limit_us);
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
    int    first_case, last_case;
    string table_path;
    rst_n      = 1'b0;
    bias_ok    = 1'b1;
    model_init = 1'b1;
    reg_we     = 1'b0;
    reg_addr   = 4'd0;
    reg_wdata  = 8'd0;
    table_path = "";
    void'($value$plusargs("cases=%s", table_path));
    if (table_path == "") begin
      check("case table", 1'b0, "no +cases= table given");
      table_errors++;
    end else begin
      load_table(table_path);
    end
    first_case = 0;
    last_case  = table_rows.size() - 1;
    void'($value$plusargs("first=%d", first_case));
    void'($value$plusargs("last=%d", last_case));
    if (first_case < 0 || last_case >= table_rows.size() || first_case > last_case) begin
      check("case table", 1'b0, $sformatf("cases %0d to %0d asked, the table holds 0 to %0d",
                                          first_case, last_case, table_rows.size() - 1));
      table_errors++;
    end
    if (table_errors == 0)
      for (int id = first_case; id <= last_case; id++) run_case(id);
    $display("assertion reports (not stopping) = %0d", model.reports);
    $display("checks passed = %0d", passes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
