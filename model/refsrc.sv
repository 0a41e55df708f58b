// ---------------------------------------------------------------------------
// refsrc.sv : forwarded reference clock with stop, jumps and jitter
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module refsrc (
  output logic clk
);

  // settings
  real  period_ps  = 1000.0;
  real  jump_ps    = 0.0;
  logic running    = 1'b1;
  real  jitter_ps  = 0.0;
  int   seed       = 1;

  // rising edge of the clean clock, and that edge's jitter
  real  clean_rise_ps = 0.0;
  real  edge_jitter_ps = 0.0;

  task automatic set_freq_mhz(input real freq_mhz);
    period_ps = 1.0e6 / freq_mhz;
  endtask

  // the next high phase starts jump_ps later (negative: earlier, under T/2)
  task automatic phase_jump(input real shift_ps);
    jump_ps = shift_ps;
  endtask

  task automatic stop();
    running = 1'b0;
  endtask

  task automatic start();
    running = 1'b1;
  endtask

  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * real'($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  // edges
  // Jitter moves each rising edge alone, off the clean grid; the high phase
  // keeps its length, so the falling edge follows it.
  initial begin
    real value_fs, next_jitter_ps;
    if ($value$plusargs("ref_jitter_fs=%f", value_fs)) jitter_ps = value_fs * 1.0e-3;
    if ($value$plusargs("noise_seed=%d", seed)) seed = seed * 17 + 503;

    clk = 1'b0;
    forever begin
      if (!running) begin
        clk = 1'b0;
        wait (running);
      end
      next_jitter_ps = gaussian(jitter_ps);
      #(period_ps / 2.0 + jump_ps + next_jitter_ps - edge_jitter_ps);
      jump_ps        = 0.0;
      edge_jitter_ps = next_jitter_ps;
      clean_rise_ps  = $realtime - edge_jitter_ps;
      clk = 1'b1;
      #(period_ps / 2.0);
      clk = 1'b0;
    end
  end

endmodule
