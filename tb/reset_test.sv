// ---------------------------------------------------------------------------
// reset_test.sv : ctrl outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module reset_test;

  logic       clk_div = 1'b0;
  logic       rst_n;
  logic [9:1] s       = 'x;
  logic       win     = 1'bx;
  logic       ref_ok  = 1'b1;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata = 'x;
  logic       reg_we    = 1'b0;

  logic [2:0] band;
  logic [3:0] trim;
  logic       cal, appr, hold, arm, samp_en, lock, oob, trim_fail;
  logic [1:0] preset;
  logic [7:0] reg_rdata;

  ctrl dut (.*);

  always #4000 clk_div = ~clk_div;

  // analog inputs unknown on purpose: the synchronisers must not pass them
  int unknown = 0;

  task automatic count_unknown(input string when);
    logic [31:0] outputs;
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #1;
      outputs = {band, trim, cal, appr, preset, hold, arm, samp_en, lock, oob, trim_fail, 8'h00};
      if ($isunknown(outputs) || $isunknown(reg_rdata)) begin
        unknown++;
        $display("unknown %s, addr %0d: outputs %b rdata %b", when, a, outputs, reg_rdata);
      end
    end
  endtask

  initial begin
    reg_addr = 3'd0;
    #10 rst_n = 1'b0;
    #1000;
    count_unknown("in reset");
    repeat (3) @(posedge clk_div);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_div);
    #100;
    count_unknown("after release");
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
