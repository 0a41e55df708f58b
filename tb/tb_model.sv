// ---------------------------------------------------------------------------
// tb_model.sv : fitted model around ctrl, one reference a run
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module tb_model;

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
  logic [7:0] reg_rdata;

  refsrc source (.clk(ref_clk));

  dll_model model (
    .ref_clk(ref_clk), .init(model_init),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock),
    .s(s), .win(win), .clk_div(clk_div), .ref_ok(ref_ok), .ref_gap(ref_gap),
    .vc_hi(vc_hi), .vc_lo(vc_lo)
  );

  ctrl dut (
    .clk_div(clk_div), .rst_n(rst_n), .bias_ok(1'b1), .s(s), .win(win), .ref_ok(ref_ok),
    .ref_gap(ref_gap), .vc_hi(vc_hi), .vc_lo(vc_lo),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock), .oob(oob), .trim_fail(trim_fail),
    .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(reg_rdata)
  );

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------

  localparam real US_PS = 1.0e6;

  real ref_mhz     = 1000.0;
  real limit_us    = 20.0;
  real settle_us   = 0.5;
  int  forced_fail = 0;
  int  trace       = 0;

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  real   release_ps, lock_us;
  real   eps_locked   = 0.0;
  bit    locked       = 1'b0;
  bit    ever_locked  = 1'b0;
  bit    failure_seen = 1'b0;
  bit    stopped      = 1'b0;
  int    lock_band    = -1;
  int    lock_trim    = -1;

  always @(posedge lock) ever_locked = 1'b1;

  // +trace=1: one line a clk_div cycle from reset release, for the lock plot
  always @(posedge clk_div) if (trace != 0 && rst_n)
    $display("trace %0.4f %0.5f %0d %0d %0d %0d %0.3f", ($realtime - release_ps) / US_PS,
             model.vc_v, dut.state, band, trim, lock, model.error_ps);

  // A forced retry: the first calibration ramp runs on a tenth of I_cal, so
  // its count passes the limit and ctrl starts again from the band search.
  always @(posedge trim_fail) begin
    failure_seen = 1'b1;
    model.cp.cal_scale = 1.0;
  end

  task automatic run_reference();
    real t_end;
    rst_n      = 1'b0;
    model_init = 1'b1;
    model.eps_check_stops = 1'b0;
    if (forced_fail != 0) model.cp.cal_scale = 0.1;
    source.set_freq_mhz(ref_mhz);
    source.start();
    #(200000.0);
    model_init = 1'b0;
    #(50000.0);
    rst_n      = 1'b1;
    release_ps = $realtime;

    lock_us = -1.0;
    t_end   = release_ps + limit_us * US_PS;
    while ($realtime < t_end && lock_us < 0.0) begin
      #(1000.0);
      if (lock) lock_us = ($realtime - release_ps) / US_PS;
    end
    if (lock_us >= 0.0) begin
      lock_band  = int'(band);
      lock_trim  = int'(trim);
      eps_locked = model.eps_at_lock;
      #(settle_us * US_PS);
    end
    locked = lock;
  endtask

  initial begin
    rst_n      = 1'b0;
    model_init = 1'b1;
    void'($value$plusargs("ref_mhz=%f", ref_mhz));
    void'($value$plusargs("limit_us=%f", limit_us));
    void'($value$plusargs("forced_fail=%d", forced_fail));
    void'($value$plusargs("trace=%d", trace));
    fork
      run_reference();
      begin
        @(model.stop_run);
        stopped = 1'b1;
      end
    join_any
    disable fork;
    $display("result ref_mhz=%0.4f forced_fail=%0d stopped=%0d lock_us=%0.4f locked=%0d ever_locked=%0d band=%0d trim=%0d eps=%0.5f oob=%0d trim_fail_seen=%0d error_ps=%0.2f reports=%0d",
             ref_mhz, forced_fail, stopped, lock_us, locked, ever_locked, lock_band, lock_trim,
             eps_locked, oob, failure_seen, model.error_ps, model.reports);
    if (stopped) $display("stop reason: %0s", model.stop_reason);
    $finish;
  end

endmodule
