// ---------------------------------------------------------------------------
// refsrc.sv : forwarded reference clock with stop and jumps
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module refsrc (
  output logic clk
);

  // settings
  real  period_ps  = 1000.0;
  real  jump_ps    = 0.0;
  logic running    = 1'b1;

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

  // edges
  initial begin
    clk = 1'b0;
    forever begin
      if (!running) begin
        clk = 1'b0;
        wait (running);
      end
      #(period_ps / 2.0 + jump_ps);
      jump_ps = 0.0;
      clk = 1'b1;
      #(period_ps / 2.0);
      clk = 1'b0;
    end
  end

endmodule
