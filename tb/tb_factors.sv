// ---------------------------------------------------------------------------
// tb_factors.sv : model loop held in lock, edge jitter out
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module tb_factors;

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

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------

  string mode          = "factors";
  string out_file      = "edges.txt";
  real   fref_mhz      = 0.0;
  real   eps           = 0.063;
  real   start_ps      = 20.0;
  int    band_code     = -1;
  int    trim_code     = 8;
  int    skip          = 1000;
  int    cycles        = 10000;
  int    hold_lead     = 1;
  real   out_jitter_ps = 0.0;
  int    seed          = 1;

  real vc_lock_v, period_ps;
  int  fd;

  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  // -------------------------------------------------------------------------
  // Edge records
  // -------------------------------------------------------------------------

  // In factors mode each line is one tap 8 edge, in jitter mode one reference
  // cycle of four output edges (taps 0, 2, 4, 6); both in ps from the clean
  // reference edge they follow. Tap 8 of one cycle lands T/8 after the next
  // reference edge, so the deviation carries a constant that the analysis
  // removes with the mean.
  logic recording  = 1'b0;
  int   recorded   = 0;
  real  output_ps [4];
  logic cycle_open = 1'b0;

  always @(posedge model.tap[8]) if (recording && mode == "factors") begin
    $fdisplay(fd, "%0.7f", $realtime - source.clean_rise_ps);
    recorded++;
  end

  for (genvar phase = 0; phase < 4; phase++) begin : outputs
    always @(posedge model.tap[2 * phase]) if (recording && mode == "jitter") begin
      output_ps[phase] = $realtime + gaussian(out_jitter_ps) - source.clean_rise_ps;
      if (phase == 0) cycle_open = 1'b1;
      if (phase == 3 && cycle_open) begin
        $fdisplay(fd, "%0.7f %0.7f %0.7f %0.7f",
                  output_ps[0], output_ps[1], output_ps[2], output_ps[3]);
        recorded++;
        cycle_open = 1'b0;
      end
    end
  end

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  initial begin
    real value_fs, eps_now;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("out=%s", out_file));
    void'($value$plusargs("fref_mhz=%f", fref_mhz));
    void'($value$plusargs("eps=%f", eps));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("hold_lead=%d", hold_lead));
    void'($value$plusargs("cycles=%d", cycles));
    if ($value$plusargs("out_jitter_fs=%f", value_fs)) out_jitter_ps = value_fs * 1.0e-3;
    if ($value$plusargs("noise_seed=%d", seed)) seed = seed * 19 + 701;

    if (mode != "factors" && mode != "jitter") begin
      $display("ERROR unknown mode %0s", mode);
      $fatal(1);
    end

    // band whose vc of lock is nearest 0 V, unless one is asked for
    if (fref_mhz == 0.0) fref_mhz = 1.0e6 / model.line.delay_at(band_code < 0 ? 3 : band_code, 0.0);
    period_ps = 1.0e6 / fref_mhz;
    if (band_code < 0) begin
      band_code = 0;
      for (int b = 1; b < 8; b++)
        if ((model.line.vc_for(b, period_ps) ** 2) < (model.line.vc_for(band_code, period_ps) ** 2))
          band_code = b;
    end
    vc_lock_v = model.line.vc_for(band_code, period_ps);
    if (vc_lock_v > 0.4 || vc_lock_v < -0.4) begin
      $display("ERROR band %0d does not hold T = %0.2f ps (vc %0.3f V)", band_code, period_ps, vc_lock_v);
      $fatal(1);
    end

    // Factors mode measures the seed's loop, whose PFD compares the line's
    // own input. Here the lead cell sits on vc in front of tap 0, so it is
    // held at its lock delay, and only cells 1 to 8 carry cell noise.
    if (mode == "factors") begin
      if (hold_lead != 0) model.line.lead_hold_ps = model.line.delay_at(band_code, vc_lock_v) / 8.0;
      model.line.noisy_cells = 10'b01_1111_1110;
    end

    // held at a line 20 ps short of lock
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
    @(negedge ref_clk);

    // C_f for the asked loop gain at the pump's own current; eps 0 keeps C_f
    eps_now = model.eps_at(band_code, vc_lock_v, model.cp.i_cp_ua);
    if (eps > 0.0) model.cp.c_f_pf = model.cp.c_f_pf * eps_now / eps;
    eps_now = model.eps_at(band_code, vc_lock_v, model.cp.i_cp_ua);
    model.cp.vc_v = model.line.vc_for(band_code, period_ps - start_ps);
    $display("fref_mhz = %0.4f", fref_mhz);
    $display("band = %0d", band_code);
    $display("vc_lock_v = %0.5f", vc_lock_v);
    $display("i_cp_ua = %0.3f", model.cp.i_cp_ua);
    $display("c_f_pf = %0.5f", model.cp.c_f_pf);
    $display("eps = %0.6f", eps_now);

    // released; recording after the start has died away
    repeat (4) @(negedge ref_clk);
    hold = 1'b0;
    arm  = 1'b1;
    repeat (skip) @(negedge ref_clk);
    fd = $fopen(out_file, "w");
    if (fd == 0) begin
      $display("ERROR cannot write %0s", out_file);
      $fatal(1);
    end
    recording = 1'b1;
    wait (recorded == cycles);
    recording = 1'b0;
    $fclose(fd);
    $display("recorded = %0d", recorded);
    $display("vc_end_v = %0.5f", model.vc_v);
    $finish;
  end

endmodule
