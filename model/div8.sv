// ---------------------------------------------------------------------------
// div8.sv : divide-by-8 logic clock
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module div8 (
  input  logic ref_clk,
  output logic clk_div
);

  localparam real DELAY_PS = 60.0;

  logic [1:0] count = 2'd0;

  initial clk_div = 1'b0;

  always @(posedge ref_clk) begin
    count = count + 2'd1;
    if (count == 2'd0) clk_div <= #(DELAY_PS) ~clk_div;
  end

endmodule
