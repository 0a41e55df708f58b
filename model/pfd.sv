// ---------------------------------------------------------------------------
// pfd.sv : tristate PFD with arm start rule and window
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module pfd (
  input  logic ref_edge,
  input  logic fb,
  input  logic arm,
  output logic up,
  output logic dn,
  output logic win,
  output real  error_ps
);

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------

  real window_ps  = 25.0;
  real gain       = 1.0;
  real offset_ps  = 0.0;
  real jitter_ps  = 0.0;
  int  seed       = 1;

  initial begin
    real value_fs;
    void'($value$plusargs("pfd_window_ps=%f", window_ps));
    void'($value$plusargs("pfd_gain=%f", gain));
    void'($value$plusargs("pfd_offset_ps=%f", offset_ps));
    if ($value$plusargs("pfdcp_jitter_fs=%f", value_fs)) jitter_ps = value_fs * 1.0e-3;
    if ($value$plusargs("noise_seed=%d", seed)) seed = seed * 13 + 307;
  end

  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  // -------------------------------------------------------------------------
  // Comparison
  // -------------------------------------------------------------------------

  logic fb_seen;
  real  t_up_ps, t_dn_ps;

  initial begin
    {up, dn, win, fb_seen} = '0;
    error_ps = 0.0;
  end

  // error_ps > 0: fb before the reference edge, line short
  // The offset and the PFD and pump noise, as a time, lengthen up or dn past
  // the common reset, so the pump sees them as charge. So does the part of
  // the width difference that the gain puts past the timing difference.
  task automatic close_comparison();
    real extra_ps;
    if (up && dn) begin
      extra_ps = offset_ps + gaussian(jitter_ps);
      error_ps = t_dn_ps - t_up_ps + extra_ps;
      extra_ps = extra_ps + (gain - 1.0) * (t_dn_ps - t_up_ps);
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

  always @(negedge arm) {up, dn, win, fb_seen} = '0;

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
