// ---------------------------------------------------------------------------
// dll_model.sv : analog blocks of leodll around ctrl, with checks
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module dll_model (
  input  logic       ref_clk,
  input  logic       init,

  input  logic [2:0] band,
  input  logic [3:0] trim,
  input  logic       cal,
  input  logic       appr,
  input  logic [1:0] preset,
  input  logic       hold,
  input  logic       arm,
  input  logic       samp_en,
  input  logic       lock,

  output logic [9:1] s,
  output logic       win,
  output logic       clk_div,
  output logic       ref_ok,
  output logic       ref_gap,
  output logic       vc_hi,
  output logic       vc_lo
);

  // -------------------------------------------------------------------------
  // Blocks
  // -------------------------------------------------------------------------

  logic [9:0] tap;
  logic       up, dn;
  real        vc_v, i_cp_ua, delay_ps, period_ps, error_ps;

  vcdl    line    (.ref_clk(ref_clk), .vc_v(vc_v), .band(band), .init(init), .tap(tap),
                   .delay_ps(delay_ps), .period_ps(period_ps));
  sampler samp    (.tap(tap), .samp_en(samp_en), .s(s));
  pfd     detector(.ref_edge(tap[0]), .fb(tap[8]), .arm(arm), .trim(trim), .up(up), .dn(dn),
                   .win(win), .error_ps(error_ps));
  pump    cp      (.tick(ref_clk), .init(init), .up(up), .dn(dn), .trim(trim), .cal(cal),
                   .appr(appr), .preset(preset), .hold(hold), .vc_v(vc_v), .i_cp_ua(i_cp_ua));
  div8    divider (.ref_clk(ref_clk), .clk_div(clk_div));
  refdet  detect  (.clk_div(clk_div), .ref_ok(ref_ok));
  refgap  gap     (.ref_clk(ref_clk), .ref_gap(ref_gap));
  vcmon   monitor (.vc_v(vc_v), .vc_hi(vc_hi), .vc_lo(vc_lo));

  // -------------------------------------------------------------------------
  // Loop gain
  // -------------------------------------------------------------------------

  // eps = G * I_CP * K_d / C_f, with K_d in ps/V: uA * ps/V / pF is 1e-6.
  // G is the detector's charge gain at the present trim code, so eps is the
  // loop gain the pump really applies, not the ideal detector's.
  function automatic real eps_at(input int band_code, input real vc, input real i_cp);
    return detector.gain_at(trim) * i_cp * line.kd_at(band_code, vc) / cp.c_f_pf * 1.0e-6;
  endfunction

  // -------------------------------------------------------------------------
  // Checks
  // -------------------------------------------------------------------------

  localparam real VC_LIMIT_V  = 0.45;
  localparam real EPS_LOW     = 0.04;
  localparam real EPS_HIGH    = 0.1;
  localparam int  RAIL_CYCLES = 100;

  logic  eps_check_stops = 1'b1;
  int    stops           = 0;
  int    reports         = 0;
  string stop_reason     = "";
  event  stop_run;
  real   eps_at_lock     = 0.0;

  task automatic raise(input string reason, input logic stop_now);
    $display("ASSERT %0s at %0.3f us", reason, $realtime / 1.0e6);
    if (stop_now) begin
      stops++;
      stop_reason = reason;
      -> stop_run;
    end else begin
      reports++;
    end
  endtask

  // vc range
  // Outside a reference loss vc may reach the pump's rail only through a
  // fault the logic has to find: a line that no longer fits T, or a stuck
  // comparison. Each such excursion is reported, and it stops the run if the
  // pump is still released RAIL_CYCLES clk_div cycles later; that is over the
  // longest limit in ctrl, the upper span count of 93.
  logic vc_outside, pump_released, excursion_open;
  int   excursion_cycles;

  assign vc_outside    = !init && (vc_v > VC_LIMIT_V || vc_v < -VC_LIMIT_V);
  assign pump_released = !hold && preset == 2'b00 && ref_ok;

  initial begin
    excursion_open   = 1'b0;
    excursion_cycles = 0;
  end

  always @(vc_v or pump_released) begin
    if (vc_outside && pump_released && !excursion_open) begin
      excursion_open   = 1'b1;
      excursion_cycles = 0;
      raise($sformatf("vc out of range: %0.3f V, pump released", vc_v), 1'b0);
    end else if (!(vc_outside && pump_released)) begin
      excursion_open = 1'b0;
    end
  end

  always @(posedge clk_div) if (excursion_open) begin
    excursion_cycles++;
    if (excursion_cycles > RAIL_CYCLES)
      raise($sformatf("vc out of range at %0.3f V for %0d clk_div cycles, pump released",
                      vc_v, excursion_cycles), 1'b1);
  end

  // loop gain and vc in lock
  // Checked at every clk_div edge in lock while the phase error is inside the
  // window, and reported once a lock for each. A lock that has lost the
  // window is left to the 4-of-8 rule.
  real eps_now = 0.0;
  bit  eps_open = 1'b0;
  bit  lock_vc_open = 1'b0;

  always @(posedge lock) eps_at_lock = eps_at(int'(band), vc_v, i_cp_ua);

  always @(posedge clk_div) begin
    if (lock && win && !init) begin
      eps_now = eps_at(int'(band), vc_v, i_cp_ua);
      if ((eps_now < EPS_LOW || eps_now > EPS_HIGH) && !eps_open) begin
        eps_open = 1'b1;
        raise($sformatf("eps in lock %0.4f outside 0.04..0.1, band %0d trim %0d", eps_now, band, trim),
              eps_check_stops);
      end
      if ((vc_v > VC_LIMIT_V || vc_v < -VC_LIMIT_V) && !lock_vc_open) begin
        lock_vc_open = 1'b1;
        raise($sformatf("vc in lock out of range: %0.3f V", vc_v), 1'b0);
      end
    end else begin
      eps_open     = 1'b0;
      lock_vc_open = 1'b0;
    end
  end

  // one fb edge a reference cycle in lock; counted between falling tap 0
  // edges, since in lock the rising edges of tap 8 and tap 0 coincide
  // A window in which the reference period changed holds the last fb edge of
  // the old period as well, so it is skipped.
  int  fb_edges       = 0;
  real last_fall_ps   = 0.0;
  real last_window_ps = 0.0;
  real window_ps;

  always @(posedge tap[8]) fb_edges++;
  always @(negedge tap[0]) begin
    window_ps = $realtime - last_fall_ps;
    if (lock && ref_ok && fb_edges != 1
        && window_ps - last_window_ps < 2.0 && last_window_ps - window_ps < 2.0)
      raise($sformatf("%0d fb edges in one reference cycle in lock", fb_edges), 1'b1);
    fb_edges       = 0;
    last_fall_ps   = $realtime;
    last_window_ps = window_ps;
  end

  // thermometer without bubbles, once the line has been steady for three
  // periods and D is under 1.9 T, where every run spans two taps or more
  real delay_seen_ps  = 0.0;
  real last_change_ps = 0.0;

  always @(posedge ref_clk) begin
    if (delay_ps - delay_seen_ps > 2.0 || delay_seen_ps - delay_ps > 2.0)
      last_change_ps = $realtime;
    delay_seen_ps = delay_ps;
  end

  always @(s) begin
    if (samp_en && !init && delay_ps < 1.9 * period_ps
        && $realtime - last_change_ps > 3.0 * period_ps) begin
      for (int k = 2; k <= 8; k++)
        if (s[k] != s[k - 1] && s[k] != s[k + 1])
          raise($sformatf("thermometer bubble at s%0d: %b", k, s), 1'b1);
    end
  end

endmodule
