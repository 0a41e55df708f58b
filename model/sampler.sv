// ---------------------------------------------------------------------------
// sampler.sv : tap thermometer at the tap 0 edge
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module sampler (
  input  logic [9:0] tap,
  input  logic       samp_en,
  output logic [9:1] s
);

  real offset_ps = 3.0;

  // A negative offset would need the taps delayed instead, which this
  // model does not do, so such a value stops the run.
  initial begin
    s = '0;
    void'($value$plusargs("samp_offset_ps=%f", offset_ps));
    if (offset_ps < 0.0) $fatal(1, "sampler offset %0.2f ps is negative", offset_ps);
  end

  always @(posedge tap[0]) begin
    #(offset_ps);
    s = samp_en ? tap[9:1] : '0;
  end

endmodule
