// ---------------------------------------------------------------------------
// vcmon.sv : vc window comparators with hysteresis
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module vcmon (
  input  real  vc_v,
  output logic vc_hi,
  output logic vc_lo
);

  real threshold_v  = 0.3;
  real hysteresis_v = 0.03;

  initial begin
    void'($value$plusargs("vcmon_threshold_v=%f", threshold_v));
    void'($value$plusargs("vcmon_hysteresis_v=%f", hysteresis_v));
    vc_hi = 1'b0;
    vc_lo = 1'b0;
  end

  always @(vc_v) begin
    if (vc_v > threshold_v)                      vc_hi = 1'b1;
    else if (vc_v < threshold_v - hysteresis_v)  vc_hi = 1'b0;
    if (vc_v < -threshold_v)                     vc_lo = 1'b1;
    else if (vc_v > hysteresis_v - threshold_v)  vc_lo = 1'b0;
  end

endmodule
