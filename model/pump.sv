// ---------------------------------------------------------------------------
// pump.sv : differential charge pump on the loop capacitors
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module pump (
  input  logic       tick,
  input  logic       init,
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] trim,
  input  logic       cal,
  input  logic       appr,
  input  logic [1:0] preset,
  input  logic       hold,
  output real        vc_v,
  output real        i_cp_ua
);

  // parameters, tt values unless a fit passes its own
  localparam real VCM_V = 1.2;

  real i_cp_trim0_ua  = 320.0;
  real i_cp_trim15_ua = 920.0;
  real k_cal          = 144.0;
  real appr_gain      = 8.0;
  real v_min_v        = -0.4;
  real v_mid_v        = 0.0;
  real v_max_v        = 0.4;

  // The common-mode loop holds the mean of vcp and vcn at vcm, so vc stops
  // at +-2 (VCM_V - sink_floor_v), where the falling pin leaves its sink out
  // of saturation. The default of 0.9 V is the first estimate from the
  // cascode gate (vpre_hi, 1.4 V); a fit passes the measured floor.
  real sink_floor_v = 0.9;

  // bench knobs
  real c_f_pf    = 5.0;
  real cal_scale = 1.0;

  initial begin
    void'($value$plusargs("cp_icp_trim0_ua=%f", i_cp_trim0_ua));
    void'($value$plusargs("cp_icp_trim15_ua=%f", i_cp_trim15_ua));
    void'($value$plusargs("cp_k_cal=%f", k_cal));
    void'($value$plusargs("cp_appr_gain=%f", appr_gain));
    void'($value$plusargs("cp_vmin_v=%f", v_min_v));
    void'($value$plusargs("cp_vmid_v=%f", v_mid_v));
    void'($value$plusargs("cp_vmax_v=%f", v_max_v));
    void'($value$plusargs("cp_sink_floor_v=%f", sink_floor_v));
    void'($value$plusargs("cp_cf_pf=%f", c_f_pf));
  end

  // I_CP is linear in the trim code between the two ends
  function automatic real i_cp_at(input logic [3:0] code);
    return i_cp_trim0_ua + (i_cp_trim15_ua - i_cp_trim0_ua) * real'(code) / 15.0;
  endfunction

  // vc(t + dt) = vc(t) + (I_CP * (up - dn) + I_cal * cal + appr_gain * I_cal * appr) * dt / C_f
  real  slope_v_per_ps;
  real  t_last_ps;
  real  vcp_v, vcn_v;

  function automatic real net_current_ua();
    real i_cal_ua;
    i_cal_ua = i_cp_ua / k_cal;
    if (hold || preset != 2'b00) return 0.0;
    if (cal || appr)
      return i_cal_ua * cal_scale * real'(cal) + appr_gain * i_cal_ua * real'(appr);
    return i_cp_ua * (real'(up) - real'(dn));
  endfunction

  // sink compliance
  function automatic real clamp_pins(input real vc);
    vcp_v = VCM_V + vc / 2.0;
    vcn_v = VCM_V - vc / 2.0;
    if (vcn_v < sink_floor_v) begin
      vcn_v = sink_floor_v;
      vcp_v = 2.0 * VCM_V - sink_floor_v;
    end
    if (vcp_v < sink_floor_v) begin
      vcp_v = sink_floor_v;
      vcn_v = 2.0 * VCM_V - sink_floor_v;
    end
    return vcp_v - vcn_v;
  endfunction

  // uA / pF is V/us, so 1e-6 V/ps
  task automatic advance();
    vc_v      = clamp_pins(vc_v + slope_v_per_ps * ($realtime - t_last_ps));
    t_last_ps = $realtime;
    i_cp_ua   = i_cp_at(trim);
    case (preset)
      2'b01:   vc_v = v_min_v;
      2'b10:   vc_v = v_mid_v;
      2'b11:   vc_v = v_max_v;
      default: ;
    endcase
    slope_v_per_ps = net_current_ua() / c_f_pf * 1.0e-6;
  endtask

  initial begin
    vc_v           = -0.4;
    t_last_ps      = 0.0;
    slope_v_per_ps = 0.0;
    i_cp_ua        = 640.0;
  end

  always @(posedge init) begin
    vc_v           = v_min_v;
    t_last_ps      = $realtime;
    slope_v_per_ps = 0.0;
  end

  always @(tick or up or dn or cal or appr or preset or hold or trim) advance();

endmodule
