// ---------------------------------------------------------------------------
// sampler.sv : tap thermometer at the tap 0 edge
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module sampler (
  input  logic [9:0] tap,
  input  logic       samp_en,
  output logic [9:1] s
);

  // Aperture as the samp bench measures it: the lead that data needs on the
  // tap 0 edge to be taken high (positive: data must come early).
  real offset_ps = 3.0;

  // The taps are seen through a transport delay of SETTLE_PS + offset and
  // taken SETTLE_PS after the clock edge, which samples them at the edge
  // less the offset without looking back in time.
  localparam real SETTLE_PS = 20.0;

  logic [9:1] seen = '0;
  real        delay_ps;

  initial begin
    s = '0;
    void'($value$plusargs("samp_offset_ps=%f", offset_ps));
    if (offset_ps <= -SETTLE_PS || offset_ps >= 100.0)
      $fatal(1, "sampler offset %0.2f ps is outside the model's range", offset_ps);
    delay_ps = SETTLE_PS + offset_ps;
  end

  always @(tap[9:1]) seen <= #(delay_ps) tap[9:1];

  always @(posedge tap[0]) begin
    #(SETTLE_PS);
    s = samp_en ? seen : '0;
  end

endmodule
