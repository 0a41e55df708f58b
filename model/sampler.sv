// ---------------------------------------------------------------------------
// sampler.sv : tap thermometer at the tap 0 edge
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module sampler (
  input  logic [9:0] tap,
  input  logic       samp_en,
  output logic [9:1] s
);

  localparam real OFFSET_PS = 3.0;

  initial s = '0;

  always @(posedge tap[0]) begin
    #(OFFSET_PS);
    s = samp_en ? tap[9:1] : '0;
  end

endmodule
