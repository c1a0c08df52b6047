`timescale 1ns/1ps

// Reset test of avemdac_ctrl from power-up, figure "unknown_outputs = N"
module avemdac_ctrl_reset_tb;

  localparam int OUTPUT_COUNT = 16;

  // every register and input starts unknown, as Icarus leaves them
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd_request = 1'bx;
  logic trim_we = 1'bx;
  logic [5:0] trim_wdata = 'x;
  logic DH = 1'bx, DL = 1'bx;
  logic PD;
  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
  logic [5:0] trim_rdata;
  logic [1:0] code;
  logic valid;

  avemdac_ctrl dut (.*);

  always #50 clk = ~clk;

  wire [OUTPUT_COUNT-1:0] outputs = {PD, valid, code, trim_rdata,
                                     TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
  string NAMES [OUTPUT_COUNT] = '{
    "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
    "trim_rdata[0]", "trim_rdata[1]", "trim_rdata[2]", "trim_rdata[3]", "trim_rdata[4]",
    "trim_rdata[5]", "code[0]", "code[1]", "valid", "PD"};

  logic [OUTPUT_COUNT-1:0] ever_unknown = '0;
  integer samples = 0, unknown_samples = 0;
  integer before_reset = 0, count = 0, seed = 5;

  task automatic sample(input string when);
    samples++;
    for (int i = 0; i < OUTPUT_COUNT; i++)
      if ($isunknown(outputs[i])) begin
        unknown_samples++;
        if (!ever_unknown[i])
          $display("unknown: %s is %b %s (%0t)", NAMES[i], outputs[i], when, $realtime);
        ever_unknown[i] = 1'b1;
      end
  endtask

  // reset asserted between edges: outputs must be known at once, with no edge
  task automatic assert_reset;
    #5 rst_n = 1'b0;
    #0.5 sample("just after reset was asserted");
    repeat (3) begin
      @(posedge clk) #1 sample("during reset");
      @(negedge clk) sample("during reset");
    end
  endtask

  // after release the loader, the stage and the request change at random,
  // the request 30 ns after an edge as an asynchronous source may
  task automatic run_after_reset(input integer conversions);
    repeat (conversions) begin
      @(posedge clk);
      #1 sample("after reset");
      trim_we = ($random(seed) & 7) == 0;
      trim_wdata = $random(seed);
      {DH, DL} = $random(seed);
      #29;
      if (($random(seed) & 15) == 0)
        pd_request = !pd_request;
      @(negedge clk) sample("after reset");
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // power-up: registers unknown
    #120;
    for (int i = 0; i < OUTPUT_COUNT; i++)
      before_reset += $isunknown(outputs[i]);
    $display("before reset: %0d of %0d output bits unknown, as registers start", before_reset,
             OUTPUT_COUNT);

    // first reset with every input unknown, the request included
    assert_reset();

    // released between edges, then the loader and the stage drive known values
    trim_we = 1'b0;
    trim_wdata = 6'd0;
    DH = 1'b0;
    DL = 1'b0;
    pd_request = 1'b0;
    #0.5 sample("at reset, inputs now known");
    rst_n = 1'b1;
    #0.5 sample("just after reset was released");
    run_after_reset(60);

    // second reset in power-down, the request driven high through it
    pd_request = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    assert_reset();
    #0.5 rst_n = 1'b1;
    #0.5 sample("just after reset was released in power-down");
    run_after_reset(60);

    foreach (ever_unknown[i])
      count += ever_unknown[i];
    $display("samples taken: %0d, unknown bit samples: %0d", samples, unknown_samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
