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

  // parameters; c_f_pf and cal_scale are bench knobs
  localparam real I_UNIT_UA = 40.0;
  localparam real K_CAL     = 144.0;
  localparam real APPR_GAIN = 8.0;
  localparam real V_MIN_V   = -0.4;
  localparam real V_MID_V   = 0.0;
  localparam real V_MAX_V   = 0.4;
  localparam real VCM_V     = 1.2;

  // The UP and DN sinks leave saturation when their pin falls under about
  // 0.9 V (cascode gate at vpre_hi, 1.4 V). The common-mode loop holds the
  // mean of vcp and vcn at vcm, so vc stops at +-2 (VCM_V - SINK_FLOOR_V).
  localparam real SINK_FLOOR_V = 0.9;

  real c_f_pf    = 5.0;
  real cal_scale = 1.0;

  // vc(t + dt) = vc(t) + (I_CP * (up - dn) + I_cal * cal + 8 * I_cal * appr) * dt / C_f
  real  slope_v_per_ps;
  real  t_last_ps;
  real  vcp_v, vcn_v;

  function automatic real net_current_ua();
    real i_cal_ua;
    i_cal_ua = i_cp_ua / K_CAL;
    if (hold || preset != 2'b00) return 0.0;
    if (cal || appr)
      return i_cal_ua * cal_scale * real'(cal) + APPR_GAIN * i_cal_ua * real'(appr);
    return i_cp_ua * (real'(up) - real'(dn));
  endfunction

  // sink compliance
  function automatic real clamp_pins(input real vc);
    vcp_v = VCM_V + vc / 2.0;
    vcn_v = VCM_V - vc / 2.0;
    if (vcn_v < SINK_FLOOR_V) begin
      vcn_v = SINK_FLOOR_V;
      vcp_v = 2.0 * VCM_V - SINK_FLOOR_V;
    end
    if (vcp_v < SINK_FLOOR_V) begin
      vcp_v = SINK_FLOOR_V;
      vcn_v = 2.0 * VCM_V - SINK_FLOOR_V;
    end
    return vcp_v - vcn_v;
  endfunction

  // uA / pF is V/us, so 1e-6 V/ps
  task automatic advance();
    vc_v      = clamp_pins(vc_v + slope_v_per_ps * ($realtime - t_last_ps));
    t_last_ps = $realtime;
    i_cp_ua   = I_UNIT_UA * (8.0 + real'(trim));
    case (preset)
      2'b01:   vc_v = V_MIN_V;
      2'b10:   vc_v = V_MID_V;
      2'b11:   vc_v = V_MAX_V;
      default: ;
    endcase
    slope_v_per_ps = net_current_ua() / c_f_pf * 1.0e-6;
  endtask

  initial begin
    vc_v           = V_MIN_V;
    t_last_ps      = 0.0;
    slope_v_per_ps = 0.0;
    i_cp_ua        = I_UNIT_UA * 16.0;
  end

  always @(posedge init) begin
    vc_v           = V_MIN_V;
    t_last_ps      = $realtime;
    slope_v_per_ps = 0.0;
  end

  always @(tick or up or dn or cal or appr or preset or hold or trim) advance();

endmodule
