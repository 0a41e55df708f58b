// ---------------------------------------------------------------------------
// vcdl.sv : delay line, ten taps, band and vc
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

  // tt line, tap 0 to tap 8 in ps at vc = -0.4, 0, +0.4 V
  real d_vmin_ps [8] = '{716.0,  795.0,  873.0,  950.0, 1026.0, 1099.0, 1170.0, 1238.0};
  real d_vmid_ps [8] = '{913.0, 1004.0, 1096.0, 1186.0, 1277.0, 1363.0, 1448.0, 1528.0};
  real d_vmax_ps [8] = '{1079.0, 1182.0, 1289.0, 1391.0, 1495.0, 1594.0, 1693.0, 1786.0};

  localparam real VC_SPAN_V   = 0.4;
  localparam real VC_CLAMP_V  = 0.45;

  // d = d_0 + K_d * vc + c_2 * vc^2 through the three points
  function automatic real delay_at(input int band_code, input real vc);
    real d_0, k_d, c_2, v;
    v   = (vc > VC_CLAMP_V) ? VC_CLAMP_V : (vc < -VC_CLAMP_V) ? -VC_CLAMP_V : vc;
    d_0 = d_vmid_ps[band_code];
    k_d = (d_vmax_ps[band_code] - d_vmin_ps[band_code]) / (2.0 * VC_SPAN_V);
    c_2 = (d_vmax_ps[band_code] + d_vmin_ps[band_code] - 2.0 * d_0) / (2.0 * VC_SPAN_V * VC_SPAN_V);
    return d_0 + k_d * v + c_2 * v * v;
  endfunction

  // slope in ps/V
  function automatic real kd_at(input int band_code, input real vc);
    real k_d, c_2;
    k_d = (d_vmax_ps[band_code] - d_vmin_ps[band_code]) / (2.0 * VC_SPAN_V);
    c_2 = (d_vmax_ps[band_code] + d_vmin_ps[band_code] - 2.0 * d_vmid_ps[band_code])
          / (2.0 * VC_SPAN_V * VC_SPAN_V);
    return k_d + 2.0 * c_2 * vc;
  endfunction

  // vc where the line is delay_ps long, on the rising branch
  function automatic real vc_for(input int band_code, input real delay_target_ps);
    real k_d, c_2, d_0;
    d_0 = d_vmid_ps[band_code];
    k_d = (d_vmax_ps[band_code] - d_vmin_ps[band_code]) / (2.0 * VC_SPAN_V);
    c_2 = (d_vmax_ps[band_code] + d_vmin_ps[band_code] - 2.0 * d_0) / (2.0 * VC_SPAN_V * VC_SPAN_V);
    if (c_2 == 0.0) return (delay_target_ps - d_0) / k_d;
    return (-k_d + $sqrt(k_d * k_d + 4.0 * c_2 * (delay_target_ps - d_0))) / (2.0 * c_2);
  endfunction

  // taps: tap k at (k + 1) * D / 8 after the reference edge
  real last_rise_ps;

  initial begin
    tap          = '0;
    delay_ps     = d_vmin_ps[0];
    period_ps    = 1000.0;
    last_rise_ps = 0.0;
  end

  always @(posedge init) tap = '0;

  always @(ref_clk) begin
    delay_ps = delay_at(int'(band), vc_v);
    if (ref_clk) begin
      period_ps    = $realtime - last_rise_ps;
      last_rise_ps = $realtime;
    end
    for (int k = 0; k < 10; k++) tap[k] <= #((k + 1) * delay_ps / 8.0) ref_clk;
  end

endmodule
