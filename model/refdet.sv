// ---------------------------------------------------------------------------
// refdet.sv : reference detector on clk_div
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module refdet (
  input  logic clk_div,
  output logic ref_ok
);

  localparam real TIME_BASE_PS = 100000.0;
  localparam real RETURN_PS    = 10000.0;
  localparam real POLL_PS      = 2000.0;

  real last_edge_ps = 0.0;

  initial ref_ok = 1'b0;

  always @(posedge clk_div) begin
    last_edge_ps = $realtime;
    if (!ref_ok) ref_ok <= #(RETURN_PS) 1'b1;
  end

  always #(POLL_PS) if ($realtime - last_edge_ps > TIME_BASE_PS) ref_ok = 1'b0;

endmodule
