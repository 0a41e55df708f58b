// ---------------------------------------------------------------------------
// tb_trace.sv : model lock transient from reset, for the plot
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module tb_trace;

  logic       ref_clk, clk_div, rst_n, model_init;
  logic [9:1] s;
  logic       win, ref_ok;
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
    .s(s), .win(win), .clk_div(clk_div), .ref_ok(ref_ok)
  );

  ctrl dut (
    .clk_div(clk_div), .rst_n(rst_n), .s(s), .win(win), .ref_ok(ref_ok),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock), .oob(oob), .trim_fail(trim_fail),
    .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(reg_rdata)
  );

  real fref_mhz = 750.0;
  real t_release_ps;
  int  after_lock = 0;

  // one line a clk_div cycle: time from reset release, vc, state, band, trim, lock
  always @(posedge clk_div) if (rst_n) begin
    $display("trace %0.4f %0.5f %0d %0d %0d %0d %0.3f", ($realtime - t_release_ps) / 1.0e6,
             model.vc_v, dut.state, band, trim, lock, model.error_ps);
    if (lock) after_lock++;
    if (after_lock > 40) $finish;
  end

  initial begin
    void'($value$plusargs("fref_mhz=%f", fref_mhz));
    rst_n      = 1'b0;
    model_init = 1'b1;
    source.set_freq_mhz(fref_mhz);
    source.start();
    #(200000.0);
    model_init = 1'b0;
    #(50000.0);
    rst_n        = 1'b1;
    t_release_ps = $realtime;
    #(10.0e6);
    $display("trace: no lock in 10 us");
    $finish;
  end

endmodule
