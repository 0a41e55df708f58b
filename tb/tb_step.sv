// ---------------------------------------------------------------------------
// tb_step.sv : model loop response to a reference phase step
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module tb_step;

  logic       ref_clk, clk_div, ref_ok, win, model_init;
  logic [9:1] s;
  logic [2:0] band;
  logic [3:0] trim;
  logic       cal, appr, hold, arm, samp_en, lock;
  logic [1:0] preset;

  refsrc source (.clk(ref_clk));

  dll_model model (
    .ref_clk(ref_clk), .init(model_init),
    .band(band), .trim(trim), .cal(cal), .appr(appr), .preset(preset), .hold(hold),
    .arm(arm), .samp_en(samp_en), .lock(lock),
    .s(s), .win(win), .clk_div(clk_div), .ref_ok(ref_ok)
  );

  // settings
  real fref_mhz   = 1000.0;
  real step_ps    = 20.0;
  int  band_code  = 3;
  int  trim_code  = 8;
  int  pre_cycles = 16;
  int  cycles     = 48;
  real vc_lock_v;

  // error of each comparison, tap 8 less the next tap 0, as the transistor
  // bench measures it
  task automatic report(input int index);
    $display("step_error %0d %0.4f", index, -model.error_ps);
  endtask

  initial begin
    void'($value$plusargs("fref_mhz=%f", fref_mhz));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("pre_cycles=%d", pre_cycles));
    void'($value$plusargs("cycles=%d", cycles));

    // held at the vc of lock
    {cal, appr, samp_en, lock} = '0;
    band       = 3'(band_code);
    trim       = 4'(trim_code);
    preset     = 2'b00;
    hold       = 1'b1;
    arm        = 1'b0;
    model_init = 1'b1;
    source.set_freq_mhz(fref_mhz);
    source.start();
    #(20000.0);
    model_init = 1'b0;
    vc_lock_v  = model.line.vc_for(band_code, 1.0e6 / fref_mhz);
    @(negedge ref_clk);
    model.cp.vc_v = vc_lock_v;
    $display("vc_lock_v = %0.5f", vc_lock_v);
    $display("eps = %0.5f", model.eps_at(band_code, vc_lock_v, model.cp.i_cp_ua));

    // released, then the step
    repeat (4) @(negedge ref_clk);
    hold = 1'b0;
    arm  = 1'b1;
    // The jump is asked for in a high phase, so it delays the rising edge
    // after the next low phase; that edge's comparison is index 0.
    for (int n = 0; n <= pre_cycles + cycles; n++) begin
      @(posedge ref_clk);
      if (n == pre_cycles) source.phase_jump(step_ps);
      @(negedge ref_clk);
      report(n - pre_cycles - 1);
    end
    $finish;
  end

endmodule
