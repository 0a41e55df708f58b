// ---------------------------------------------------------------------------
// reset_test.sv : ctrl outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module reset_test;

  logic       clk_div = 1'b0;
  logic       rst_n;
  logic       bias_ok;
  logic [9:1] s       = 'x;
  logic       win     = 1'bx;
  logic       ref_ok  = 1'b1;
  logic       ref_gap = 1'b0;
  logic       vc_hi   = 1'bx;
  logic       vc_lo   = 1'bx;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata = 'x;
  logic       reg_we    = 1'b0;

  logic [2:0] band;
  logic [3:0] trim;
  logic       cal, appr, hold, arm, samp_en, lock, oob, trim_fail;
  logic [1:0] preset;
  logic [7:0] reg_rdata;

  ctrl dut (.*);

  // the divider holds clk_div low while reset or the bias gate is asserted
  always #4000 clk_div = (rst_n === 1'b1 && bias_ok === 1'b1) ? ~clk_div : 1'b0;

  // analog inputs unknown on purpose: the synchronisers must not pass them
  int unknown = 0;

  task automatic count_unknown(input string when);
    logic [31:0] outputs;
    for (int a = 0; a < 9; a++) begin
      reg_addr = 4'(a);
      #1;
      outputs = {band, trim, cal, appr, preset, hold, arm, samp_en, lock, oob, trim_fail, 8'h00};
      if ($isunknown(outputs) || $isunknown(reg_rdata)) begin
        unknown++;
        $display("unknown %s, addr %0d: outputs %b rdata %b", when, a, outputs, reg_rdata);
      end
    end
  endtask

  task automatic run_clock(input int edges);
    repeat (edges) @(posedge clk_div);
    #100;
  endtask

  initial begin
    reg_addr = 4'd0;

    // power-up with the bias late
    #10 rst_n = 1'b0;
    bias_ok   = 1'b0;
    #1000;
    count_unknown("in reset");
    #20000 rst_n = 1'b1;
    #50000;
    count_unknown("waiting for the bias");
    bias_ok = 1'b1;
    run_clock(4);
    count_unknown("after the bias");

    // reset pulse, bias settled
    run_clock(20);
    rst_n = 1'b0;
    #1000;
    count_unknown("in reset pulse");
    #20000 rst_n = 1'b1;
    run_clock(4);
    count_unknown("after reset pulse");

    // bias dropping with reset released
    run_clock(20);
    bias_ok = 1'b0;
    #1000;
    count_unknown("in bias drop");
    #20000 bias_ok = 1'b1;
    run_clock(4);
    count_unknown("after bias drop");

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
