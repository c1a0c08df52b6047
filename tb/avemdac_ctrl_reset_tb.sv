`timescale 1ns/1ps

// Reset test of avemdac_ctrl from power-up. Every register starts unknown, as
// Icarus leaves it, and so do the inputs until reset. From the moment reset is
// asserted, and all the time after its release while the loader writes and DH
// and DL change, every output bit must be 0 or 1. The figure is the number of
// output bits that were ever x or z then: "unknown_outputs = N".
module avemdac_ctrl_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;  // power-up: no reset yet
  logic trim_we = 1'bx;
  logic [5:0] trim_wdata = 'x;
  logic DH = 1'bx, DL = 1'bx;
  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
  logic [5:0] trim_rdata;
  logic [1:0] code;
  logic valid;

  avemdac_ctrl dut (.*);

  always #50 clk = ~clk;

  wire [14:0] outputs = {valid, code, trim_rdata, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
  string NAMES [15] = '{
    "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
    "trim_rdata[0]", "trim_rdata[1]", "trim_rdata[2]", "trim_rdata[3]", "trim_rdata[4]",
    "trim_rdata[5]", "code[0]", "code[1]", "valid"};

  logic [14:0] ever_unknown = '0;
  integer samples = 0, unknown_samples = 0;

  task automatic sample(input string when);
    samples++;
    for (int i = 0; i < 15; i++)
      if ($isunknown(outputs[i])) begin
        unknown_samples++;
        if (!ever_unknown[i])
          $display("unknown: %s is %b %s (%0t)", NAMES[i], outputs[i], when, $realtime);
        ever_unknown[i] = 1'b1;
      end
  endtask

  integer before_reset = 0, count = 0, seed = 5;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // power-up: registers unknown
    #120;
    for (int i = 0; i < 15; i++)
      before_reset += $isunknown(outputs[i]);
    $display("before reset: %0d of 15 output bits unknown, as registers start", before_reset);

    // reset asserted between edges: outputs must be known at once, with no edge
    #5 rst_n = 1'b0;
    #0.5 sample("just after reset was asserted");
    repeat (3) begin
      @(posedge clk) #1 sample("during reset");
      @(negedge clk) sample("during reset");
    end

    // released between edges, then the loader and the stage drive known values
    trim_we = 1'b0;
    trim_wdata = 6'd0;
    DH = 1'b0;
    DL = 1'b0;
    #0.5 sample("at reset, inputs now known");
    rst_n = 1'b1;
    #0.5 sample("just after reset was released");
    repeat (60) begin
      @(posedge clk);
      #1 sample("after reset");
      trim_we = ($random(seed) & 7) == 0;
      trim_wdata = $random(seed);
      {DH, DL} = $random(seed);
      @(negedge clk) sample("after reset");
    end

    foreach (ever_unknown[i])
      count += ever_unknown[i];
    $display("samples taken: %0d, unknown bit samples: %0d", samples, unknown_samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
