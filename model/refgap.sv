// ---------------------------------------------------------------------------
// refgap.sv : missing reference edge detector
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module refgap (
  input  logic ref_clk,
  output logic ref_gap
);

  real time_base_ps = 2600.0;
  real last_edge_ps = 0.0;
  real wait_ps;

  initial void'($value$plusargs("refgap_time_base_ps=%f", time_base_ps));

  // the circuit times from either crossing, and its DC state with no
  // reference is a gap
  always @(ref_clk) begin
    last_edge_ps = $realtime;
    ref_gap      = 1'b0;
  end

  // Wakes once a time base after each edge; the step after an edge keeps the
  // edge block ahead of the check.
  initial begin
    ref_gap = 1'b1;
    forever begin
      wait_ps = last_edge_ps + time_base_ps - $realtime;
      if (wait_ps > 0.0) begin
        #(wait_ps);
      end else begin
        ref_gap = 1'b1;
        @(ref_clk);
        #1;
      end
    end
  end

endmodule
