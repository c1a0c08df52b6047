`timescale 1ns/1ps

// A sine through the model, one line a conversion: "sample K DH DL VRES".
module avemdac_sine_tb;

  localparam real PI = 3.14159265358979;
  localparam real INPUT_STEP_NS = 0.05;

  logic p1 = 1'b0, p2 = 1'b0;
  logic [5:0] trim;
  real vin = 0.0;
  logic dh, dl;
  real vres;

  avemdac_model dut (.p1, .p2, .vin, .trim, .dh, .dl, .vres);

  integer samples, cycles, warmup, code, k;
  real amplitude, frequency_ghz;

  initial begin
    if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("amplitude=%f", amplitude))
      $fatal(1, "need +samples=N +cycles=M +amplitude=V");
    if (!$value$plusargs("warmup=%d", warmup))
      warmup = 4;
    if (!$value$plusargs("code=%d", code))
      code = 32;
    trim = code;
    frequency_ghz = cycles / (samples * 100.0);
  end

  // input, updated between the model's tracking steps so the two never race
  initial begin
    #(INPUT_STEP_NS / 2);
    forever begin
      vin = amplitude * $sin(2.0 * PI * frequency_ghz * ($realtime - warmup * 100.0 - 46.0));
      #(INPUT_STEP_NS);
    end
  end

  // phases, with the first sample of the record at 46 ns of conversion warmup
  initial begin
    #0;
    for (k = -warmup; k < samples; k = k + 1) begin
      p1 = 1'b1;
      #46 p1 = 1'b0;
      #2 p2 = 1'b1;
      #50 p2 = 1'b0;
      #1 if (k >= 0)
        $display("sample %0d %0d %0d %.9f", k, dh, dl, vres);
      #1;
    end
    $finish;
  end

endmodule
