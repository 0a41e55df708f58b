// ---------------------------------------------------------------------------
// pfd.sv : tristate PFD with arm start rule and window
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module pfd (
  input  logic       ref_edge,
  input  logic       fb,
  input  logic       arm,
  input  logic [3:0] trim,
  output logic       up,
  output logic       dn,
  output logic       win,
  output real        error_ps
);

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------

  // Charge gain, offset and arm kick at trim codes 0 and 15, linear in the
  // code between them: the detector's charge grows with the pump current.
  real window_ps     = 25.0;
  real gain_c0       = 1.0;
  real gain_c15      = 1.0;
  real offset_c0_ps  = 0.0;
  real offset_c15_ps = 0.0;
  real kick_c0_ps    = 0.0;
  real kick_c15_ps   = 0.0;
  real jitter_ps     = 0.0;
  real c2c_ps        = 0.0;
  int  seed          = 1;

  initial begin
    real value, value_fs;
    void'($value$plusargs("pfd_window_ps=%f", window_ps));
    if ($value$plusargs("pfd_gain=%f", value)) begin
      gain_c0  = value;
      gain_c15 = value;
    end
    if ($value$plusargs("pfd_offset_ps=%f", value)) begin
      offset_c0_ps  = value;
      offset_c15_ps = value;
    end
    if ($value$plusargs("pfd_kick_ps=%f", value)) begin
      kick_c0_ps  = value;
      kick_c15_ps = value;
    end
    void'($value$plusargs("pfd_gain_c0=%f", gain_c0));
    void'($value$plusargs("pfd_gain_c15=%f", gain_c15));
    void'($value$plusargs("pfd_offset_c0_ps=%f", offset_c0_ps));
    void'($value$plusargs("pfd_offset_c15_ps=%f", offset_c15_ps));
    void'($value$plusargs("pfd_kick_c0_ps=%f", kick_c0_ps));
    void'($value$plusargs("pfd_kick_c15_ps=%f", kick_c15_ps));
    if ($value$plusargs("pfdcp_jitter_fs=%f", value_fs)) jitter_ps = value_fs * 1.0e-3;
    if ($value$plusargs("c2c_jitter_fs=%f", value_fs))   c2c_ps    = value_fs * 1.0e-3;
    if ($value$plusargs("noise_seed=%d", seed)) seed = seed * 13 + 307;
  end

  function automatic real at_trim(input real at_c0, input real at_c15, input logic [3:0] code);
    return at_c0 + (at_c15 - at_c0) * real'(code) / 15.0;
  endfunction

  function automatic real gain_at(input logic [3:0] code);
    return at_trim(gain_c0, gain_c15, code);
  endfunction

  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  // -------------------------------------------------------------------------
  // Comparison
  // -------------------------------------------------------------------------

  logic fb_seen, first;
  real  t_up_ps, t_dn_ps;

  initial begin
    {up, dn, win, fb_seen, first} = '0;
    error_ps = 0.0;
  end

  // error_ps > 0: fb before the reference edge, line short
  // The offset and the PFD and pump noise, as a time, lengthen up or dn past
  // the common reset, so the pump sees them as charge. So does the part of
  // the width difference that the gain puts past the timing difference.
  // The two converters, one on each input, add their jitter to the error.
  task automatic close_comparison();
    real extra_ps;
    if (up && dn) begin
      extra_ps = at_trim(offset_c0_ps, offset_c15_ps, trim) + gaussian(jitter_ps) + gaussian(c2c_ps) - gaussian(c2c_ps);
      error_ps = t_dn_ps - t_up_ps + extra_ps;
      extra_ps = extra_ps + (gain_at(trim) - 1.0) * (t_dn_ps - t_up_ps);
      if (first) extra_ps = at_trim(kick_c0_ps, kick_c15_ps, trim) - (t_dn_ps - t_up_ps);
      first    = 1'b0;
      win      = (error_ps < window_ps) && (error_ps > -window_ps);
      if (extra_ps > 0.0) begin
        dn = 1'b0;
        up <= #(extra_ps) 1'b0;
      end else if (extra_ps < 0.0) begin
        up = 1'b0;
        dn <= #(-extra_ps) 1'b0;
      end else begin
        up = 1'b0;
        dn = 1'b0;
      end
    end
  endtask

  // The first comparison after arm gives the pump a fixed width (the kick),
  // whatever the phase: the transistor detector gives the same charge for a
  // feedback edge 60 ps early, in phase or 20 ps late.
  always @(posedge arm) first = 1'b1;
  always @(negedge arm) {up, dn, win, fb_seen, first} = '0;

  always @(posedge fb) if (arm) begin
    fb_seen = 1'b1;
    if (!up) begin
      up      = 1'b1;
      t_up_ps = $realtime;
    end
    close_comparison();
  end

  // the reference side opens only after the first fb edge
  always @(posedge ref_edge) if (arm && fb_seen) begin
    if (!dn) begin
      dn      = 1'b1;
      t_dn_ps = $realtime;
    end
    close_comparison();
  end

endmodule
