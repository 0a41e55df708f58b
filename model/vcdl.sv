// ---------------------------------------------------------------------------
// vcdl.sv : delay line of ten cells, band and vc
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module vcdl (
  input  logic       ref_clk,
  input  real        vc_v,
  input  logic [2:0] band,
  input  logic       init,
  output logic [9:0] tap,
  output real        delay_ps,
  output real        period_ps
);

  // -------------------------------------------------------------------------
  // Parameters
  // -------------------------------------------------------------------------

  localparam int  POINTS    = 5;
  localparam real VC_LOW_V  = -0.4;
  localparam real VC_STEP_V = 0.2;

  // tt line, tap 0 to tap 8 in ps at vc = -0.4, -0.2, 0, +0.2, +0.4 V
  real curve_ps [8][POINTS] = '{
    '{ 716.0,  818.375,  913.0,  999.875, 1079.0},
    '{ 795.0,  903.375, 1004.0, 1096.875, 1182.0},
    '{ 873.0,  988.25,  1096.0, 1196.25,  1289.0},
    '{ 950.0, 1071.875, 1186.0, 1292.375, 1391.0},
    '{1026.0, 1155.625, 1277.0, 1390.125, 1495.0},
    '{1099.0, 1235.125, 1363.0, 1482.625, 1594.0},
    '{1170.0, 1313.125, 1448.0, 1574.625, 1693.0},
    '{1238.0, 1387.0,   1528.0, 1661.0,   1786.0}
  };
  real slope_ps_per_v [8][POINTS];

  real vc_clamp_v     = 0.45;
  real memory         = 0.0;
  real cell_jitter_ps = 0.0;
  real bias_jitter_ps = 0.0;
  real rx_jitter_ps   = 0.0;
  int  seed           = 1;

  // bench knobs: cells that carry noise, and a fixed lead cell delay
  logic [9:0] noisy_cells  = '1;
  real        lead_hold_ps = 0.0;

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------

  // Read once, by whichever caller comes first at time 0: benches may ask
  // for the curve before this module's own initial block has run.
  bit configured = 1'b0;

  function automatic void configure();
    real value_fs, point_ps;
    configured = 1'b1;
    for (int b = 0; b < 8; b++)
      for (int j = 0; j < POINTS; j++)
        if ($value$plusargs($sformatf("line_b%0d_p%0d_ps=%%f", b, j), point_ps))
          curve_ps[b][j] = point_ps;
    void'($value$plusargs("line_vc_clamp_v=%f", vc_clamp_v));
    void'($value$plusargs("line_memory=%f", memory));
    if ($value$plusargs("cell_jitter_fs=%f", value_fs)) cell_jitter_ps = value_fs * 1.0e-3;
    if ($value$plusargs("bias_jitter_fs=%f", value_fs)) bias_jitter_ps = value_fs * 1.0e-3;
    if ($value$plusargs("rx_jitter_fs=%f", value_fs))   rx_jitter_ps   = value_fs * 1.0e-3;
    if ($value$plusargs("noise_seed=%d", seed)) seed = seed * 7 + 101;
    set_slopes();
  endfunction

  initial if (!configured) configure();

  // -------------------------------------------------------------------------
  // Tuning curve
  // -------------------------------------------------------------------------

  // Slopes are the three-point parabolic estimates, so a table taken from one
  // quadratic gives that quadratic back exactly, then limited so that the
  // curve stays monotonic between points.
  function automatic void set_slopes();
    real y [POINTS];
    real secant, alpha, beta, scale;
    for (int b = 0; b < 8; b++) begin
      for (int j = 0; j < POINTS; j++) y[j] = curve_ps[b][j];
      slope_ps_per_v[b][0] = (-3.0 * y[0] + 4.0 * y[1] - y[2]) / (2.0 * VC_STEP_V);
      for (int j = 1; j < POINTS - 1; j++)
        slope_ps_per_v[b][j] = (y[j + 1] - y[j - 1]) / (2.0 * VC_STEP_V);
      slope_ps_per_v[b][POINTS - 1] =
        (3.0 * y[POINTS - 1] - 4.0 * y[POINTS - 2] + y[POINTS - 3]) / (2.0 * VC_STEP_V);

      for (int j = 0; j < POINTS - 1; j++) begin
        secant = (y[j + 1] - y[j]) / VC_STEP_V;
        if (secant == 0.0) begin
          slope_ps_per_v[b][j]     = 0.0;
          slope_ps_per_v[b][j + 1] = 0.0;
        end else begin
          alpha = slope_ps_per_v[b][j] / secant;
          beta  = slope_ps_per_v[b][j + 1] / secant;
          if (alpha < 0.0) alpha = 0.0;
          if (beta < 0.0)  beta  = 0.0;
          slope_ps_per_v[b][j]     = alpha * secant;
          slope_ps_per_v[b][j + 1] = beta * secant;
          if (alpha * alpha + beta * beta > 9.0) begin
            scale = 3.0 / $sqrt(alpha * alpha + beta * beta);
            slope_ps_per_v[b][j]     = scale * alpha * secant;
            slope_ps_per_v[b][j + 1] = scale * beta * secant;
          end
        end
      end
    end
  endfunction

  // Cubic Hermite segment holding vc; the end segments extend past the table
  function real curve_at(input int band_code, input real vc);
    int  j;
    real t;
    if (!configured) configure();
    j = int'($floor((vc - VC_LOW_V) / VC_STEP_V));
    j = (j < 0) ? 0 : (j > POINTS - 2) ? POINTS - 2 : j;
    t = (vc - (VC_LOW_V + VC_STEP_V * j)) / VC_STEP_V;
    return (2.0 * t * t * t - 3.0 * t * t + 1.0) * curve_ps[band_code][j]
         + (t * t * t - 2.0 * t * t + t) * VC_STEP_V * slope_ps_per_v[band_code][j]
         + (-2.0 * t * t * t + 3.0 * t * t) * curve_ps[band_code][j + 1]
         + (t * t * t - t * t) * VC_STEP_V * slope_ps_per_v[band_code][j + 1];
  endfunction

  function real curve_slope(input int band_code, input real vc);
    int  j;
    real t;
    if (!configured) configure();
    j = int'($floor((vc - VC_LOW_V) / VC_STEP_V));
    j = (j < 0) ? 0 : (j > POINTS - 2) ? POINTS - 2 : j;
    t = (vc - (VC_LOW_V + VC_STEP_V * j)) / VC_STEP_V;
    return ((6.0 * t * t - 6.0 * t) * curve_ps[band_code][j]
          + (3.0 * t * t - 4.0 * t + 1.0) * VC_STEP_V * slope_ps_per_v[band_code][j]
          + (-6.0 * t * t + 6.0 * t) * curve_ps[band_code][j + 1]
          + (3.0 * t * t - 2.0 * t) * VC_STEP_V * slope_ps_per_v[band_code][j + 1]) / VC_STEP_V;
  endfunction

  // tap 0 to tap 8 in ps
  function real delay_at(input int band_code, input real vc);
    return curve_at(band_code, (vc > vc_clamp_v) ? vc_clamp_v : (vc < -vc_clamp_v) ? -vc_clamp_v : vc);
  endfunction

  // K_d in ps/V, zero past the clamp
  function automatic real kd_at(input int band_code, input real vc);
    if (vc > vc_clamp_v || vc < -vc_clamp_v) return 0.0;
    return curve_slope(band_code, vc);
  endfunction

  // vc where the line is delay_target_ps long, on the rising branch. The
  // curve is not clamped here, so a target past the clamp gives the vc the
  // extended curve would need, as the checks that call it expect.
  function automatic real vc_for(input int band_code, input real delay_target_ps);
    real vc, slope;
    vc = 0.0;
    for (int step = 0; step < 60; step++) begin
      slope = curve_slope(band_code, vc);
      if (slope <= 0.0) break;
      vc = vc - (curve_at(band_code, vc) - delay_target_ps) / slope;
    end
    return vc;
  endfunction

  // -------------------------------------------------------------------------
  // Noise
  // -------------------------------------------------------------------------

  function real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  // -------------------------------------------------------------------------
  // Edges
  // -------------------------------------------------------------------------

  // The lead cell takes D from vc at the reference edge. Cells 1 to 9 take it
  // half a cell after the tap 0 edge, once the comparison that closes at that
  // edge has moved vc, so each correction acts on the very next pass down the
  // line. A rising and a falling edge can be in the line at once, so times
  // are kept by level; each tap edge keeps its exact time, rounded once.
  real  lead_exit_ps [2];
  real  memory_ps [2];
  real  bias_ps [2];
  logic sense = 1'b0;
  real  last_rise_ps, last_edge_ps, mean_period_ps;

  initial begin
    tap            = '0;
    delay_ps       = curve_ps[0][0];
    period_ps      = 1000.0;
    mean_period_ps = 0.0;
    last_rise_ps   = 0.0;
    last_edge_ps   = 0.0;
    memory_ps      = '{0.0, 0.0};
    bias_ps        = '{0.0, 0.0};
  end

  always @(posedge init) tap = '0;

  // Memory: cells 1 to 9 are slower by memory / 8 for each ps that the phase
  // before their edge runs past half the mean period, because their slow
  // path has not settled. The fit measures it from tap 0 to tap 8, so the
  // lead cell carries none. The mean follows the period over about 256 cycles,
  // so a phase step leaves the phases after it at their old length.
  always @(ref_clk) begin
    real now_ps, cell_ps;
    now_ps   = $realtime;
    delay_ps = delay_at(int'(band), vc_v);
    memory_ps[ref_clk] = (mean_period_ps > 0.0)
                         ? memory * (now_ps - last_edge_ps - mean_period_ps / 2.0) / 8.0 : 0.0;
    last_edge_ps = now_ps;
    if (ref_clk) begin
      period_ps = now_ps - last_rise_ps;
      if (last_rise_ps > 0.0)
        mean_period_ps = (mean_period_ps > 0.0) ? mean_period_ps + (period_ps - mean_period_ps) / 256.0
                                                : period_ps;
      last_rise_ps = now_ps;
    end
    // The receiver figure holds the lead cell's own noise, so the lead cell
    // draws cell noise only when no receiver figure is given. The bias noise
    // is one draw an edge, shared by every cell that the edge passes.
    bias_ps[ref_clk] = gaussian(bias_jitter_ps);
    cell_ps = (lead_hold_ps > 0.0) ? lead_hold_ps : delay_ps / 8.0;
    if (rx_jitter_ps > 0.0) cell_ps = cell_ps + gaussian(rx_jitter_ps);
    else if (cell_jitter_ps > 0.0 && noisy_cells[0]) cell_ps = cell_ps + gaussian(cell_jitter_ps);
    if (noisy_cells[0]) cell_ps = cell_ps + bias_ps[ref_clk];
    lead_exit_ps[ref_clk] = now_ps + cell_ps;
    tap[0] <= #(cell_ps) ref_clk;
    sense  <= #(cell_ps + delay_ps / 16.0) ref_clk;
  end

  always @(sense) begin
    real now_ps, cell_ps, t_edge_ps;
    now_ps    = $realtime;
    cell_ps   = delay_at(int'(band), vc_v) / 8.0 + memory_ps[sense];
    t_edge_ps = lead_exit_ps[sense];
    for (int k = 1; k < 10; k++) begin
      t_edge_ps = t_edge_ps + cell_ps;
      if (cell_jitter_ps > 0.0 && noisy_cells[k]) t_edge_ps = t_edge_ps + gaussian(cell_jitter_ps);
      if (noisy_cells[k]) t_edge_ps = t_edge_ps + bias_ps[sense];
      tap[k] <= #((t_edge_ps > now_ps) ? t_edge_ps - now_ps : 0.0) sense;
    end
  end

endmodule
