`timescale 1ns/1ps

// One conversion a line of "LEVEL CODE", printed as "held K VIN VRES DH DL".
module avemdac_levels_tb;

  logic p1 = 1'b0, p2 = 1'b0;
  logic [5:0] trim;
  real vin = 0.0;
  logic dh, dl;
  real vres;

  avemdac_model dut (.p1, .p2, .vin, .trim, .dh, .dl, .vres);

  string path;
  integer fd, code, k;
  real level;

  initial begin
    if (!$value$plusargs("levels=%s", path))
      $fatal(1, "no +levels=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", path);

    // phases as the stage sees them, the level changing just after each conversion starts
    k = 0;
    while ($fscanf(fd, "%f %d", level, code) == 2) begin
      trim = code;
      p1 = 1'b1;
      #0.1 vin = level;
      #45.9 p1 = 1'b0;
      #2 p2 = 1'b1;
      #50 p2 = 1'b0;
      #1 $display("held %0d %.9f %.9f %0d %0d", k, level, vres, dh, dl);
      #1 k = k + 1;
    end
    if (k == 0)
      $fatal(1, "no levels in %s", path);
    $finish;
  end

endmodule
