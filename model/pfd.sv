// ---------------------------------------------------------------------------
// pfd.sv : tristate PFD with arm start rule and window
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module pfd (
  input  logic ref_edge,
  input  logic fb,
  input  logic arm,
  output logic up,
  output logic dn,
  output logic win,
  output real  error_ps
);

  localparam real WINDOW_PS = 25.0;

  logic fb_seen;
  real  t_up_ps, t_dn_ps;

  initial begin
    {up, dn, win, fb_seen} = '0;
    error_ps = 0.0;
  end

  // error_ps > 0: fb before the reference edge, line short
  task automatic close_comparison();
    if (up && dn) begin
      error_ps = t_dn_ps - t_up_ps;
      win      = (error_ps < WINDOW_PS) && (error_ps > -WINDOW_PS);
      up       = 1'b0;
      dn       = 1'b0;
    end
  endtask

  always @(negedge arm) {up, dn, win, fb_seen} = '0;

  always @(posedge fb) if (arm) begin
    fb_seen = 1'b1;
    if (!up) begin
      up      = 1'b1;
      t_up_ps = $realtime;
    end
    close_comparison();
  end

  // the reference side opens only after the first fb edge
  always @(posedge ref_edge) if (arm && fb_seen) begin
    if (!dn) begin
      dn      = 1'b1;
      t_dn_ps = $realtime;
    end
    close_comparison();
  end

endmodule
