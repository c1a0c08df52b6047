`timescale 1ns/1ps

// Self-checking testbench of avemdac_ctrl around the stage model, figure "failures = N"
module avemdac_ctrl_tb;

  localparam int STARTUP = 20;
  localparam int PD_LATENCY = 2;  // rising edges from a request to PD, the synchroniser's two flops
  localparam real VREF = 0.4;

  // converter clock and the stage's phases: P1 0 to 46 ns, P2 48 to 98 ns
  logic clk = 1'b0, p1 = 1'b0, p2 = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;

  // loader and power-down request
  logic trim_we = 1'b0;
  logic [5:0] trim_wdata = '0;
  logic pd_request = 1'b0;

  // controller outputs
  logic TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
  logic [5:0] trim_rdata;
  logic [1:0] code;
  logic valid;
  logic PD;

  // model outputs, and the testbench's own drive of the controller's DH and DL
  logic model_dh, model_dl;
  real vres;
  logic forcing = 1'b0, forced_dh = 1'b0, forced_dl = 1'b0;
  logic stage_dh = 1'b0, stage_dl = 1'b0;
  wire dh = forcing ? forced_dh : stage_dh;
  wire dl = forcing ? forced_dl : stage_dl;

  avemdac_model model (
    .p1, .p2, .vin,
    .trim({TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0}),
    .dh(model_dh), .dl(model_dl), .vres
  );

  avemdac_ctrl #(.STARTUP_CONVERSIONS(STARTUP)) dut (
    .clk, .rst_n, .pd_request, .PD, .trim_we, .trim_wdata,
    .TRIM0, .TRIM1, .TRIM2, .TRIM3, .TRIM4, .TRIM5, .trim_rdata,
    .DH(dh), .DL(dl), .code, .valid
  );

  // comparator hold in power-down
  // The stage holds its comparator clock in reset while PD is high, so DH and DL
  // keep their last decision. The model has no PD, so we take its decisions just
  // after each P1 fall and hold them here while PD is high.
  always @(negedge p1) begin
    #0.1;
    if (!PD)
      {stage_dh, stage_dl} = {model_dh, model_dl};
  end

  // one conversion a period
  always begin
    clk = 1'b1;
    p1 = 1'b1;
    #46 p1 = 1'b0;
    #2 p2 = 1'b1;
    #2 clk = 1'b0;
    #48 p2 = 1'b0;
    #2;
  end

  integer failures = 0, checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // edges since reset release, the edges at which writes were taken, and the
  // last conversion run with PD high
  integer edges = 0;
  integer writes [$];
  integer last_down = -1;

  // The code seen after the m-th edge since reset belongs to conversion m - 1.
  // It is valid only when that conversion ran whole with a written code (a write
  // taken at edge m - 2 or earlier, and none at edge m - 1, where the lines move)
  // and lies more than STARTUP conversions past the first one after power-down.
  function automatic bit expected_valid(input integer m);
    bit written, moving;
    written = 1'b0;
    moving = 1'b0;
    foreach (writes[i]) begin
      if (writes[i] <= m - 2)
        written = 1'b1;
      if (writes[i] == m - 1)
        moving = 1'b1;
    end
    return (m - 2 - last_down > STARTUP) && written && !moving;
  endfunction

  // after each edge, valid against the testbench's own rule; trim_we and PD are
  // read before the edge's updates, so PD is that of the conversion just ended
  bit watching = 1'b0;
  integer valid_rise = -1;
  always @(posedge clk) begin
    if (rst_n) begin
      edges++;
      if (trim_we)
        writes.push_back(edges);
      if (PD === 1'b1)
        last_down = edges - 1;
      #1;
      if (watching) begin
        check(valid === expected_valid(edges),
              $sformatf("valid %b after edge %0d, expected %b", valid, edges,
                        expected_valid(edges)));
        if (valid === 1'b1 && valid_rise < 0)
          valid_rise = edges;
      end
    end
  end

  // PD moves only at a rising edge, except when reset is asserted
  realtime last_rise = 0.0;
  always @(posedge clk)
    last_rise = $realtime;
  always @(PD)
    if (rst_n === 1'b1 && watching)
      check($realtime == last_rise, $sformatf("PD moved to %b between edges", PD));

  task automatic reset_part;
    @(negedge clk);
    rst_n = 1'b0;
    trim_we = 1'b0;
    watching = 1'b0;
    #1;
    check(valid === 1'b0, "valid not low at reset");
    check(trim_rdata === 6'd32, $sformatf("code %0d at reset, expected 32", trim_rdata));
    check(PD === 1'b1, "PD not high at reset");
    repeat (2) @(posedge clk);
    #1;
    check(valid === 1'b0, "valid not low during reset");
    check(trim_rdata === 6'd32, "code not 32 during reset");
    check(code === 2'b00, "stage code not 0 during reset");
    check(PD === 1'b1, "PD not high during reset");
    // release between edges, as the chip's reset synchroniser does
    @(negedge clk);
    rst_n = 1'b1;
    edges = 0;
    writes.delete();
    last_down = -1;
    valid_rise = -1;
    watching = 1'b1;
  endtask

  // the request moves 30 ns into a conversion, well away from either edge
  task automatic request(input logic level, output integer during);
    @(posedge clk);
    #30;
    pd_request = level;
    during = edges;
  endtask

  // PD after the request's conversion ends, and after the synchroniser's edges
  task automatic expect_pd(input logic level, input integer during);
    for (int step = 1; step <= PD_LATENCY; step++) begin
      wait_until_edge(during + step);
      check(PD === (step == PD_LATENCY ? level : !level),
            $sformatf("PD %b after edge %0d, request to %b in conversion %0d", PD, edges,
                      level, during));
    end
  endtask

  // the first valid code after PD fell at an edge, with a code written before
  task automatic expect_wake(input integer fell);
    wait_until_edge(fell + STARTUP + 6);
    check(valid_rise == fell + STARTUP + 2,
          $sformatf("valid rose after edge %0d with PD falling at edge %0d, expected %0d",
                    valid_rise, fell, fell + STARTUP + 2));
  endtask

  // the loader presents a code, taken at the next rising edge
  task automatic load(input logic [5:0] value);
    @(negedge clk);
    trim_we = 1'b1;
    trim_wdata = value;
    @(posedge clk);
    #2;
    trim_we = 1'b0;
    trim_wdata = ~value;
  endtask

  // The count moves in its own process at the edge, so we read it 1 ns later to
  // avoid a race that would wait one edge too many.
  task automatic wait_until_edge(input integer m);
    while (edges < m) begin
      @(posedge clk);
      #1;
    end
    #1;
  endtask

  // each TRIM line alone against the stored code's bit, and the read-back
  task automatic check_lines(input logic [5:0] stored);
    logic [5:0] lines;
    lines = {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
    for (int bit_index = 0; bit_index < 6; bit_index++)
      check(lines[bit_index] === stored[bit_index],
            $sformatf("TRIM%0d is %b for stored code %0d, expected %b", bit_index,
                      lines[bit_index], stored, stored[bit_index]));
    check(trim_rdata === stored,
          $sformatf("read-back %0d for stored code %0d", trim_rdata, stored));
  endtask

  function automatic integer decoded(input logic [1:0] value);
    case (value)
      2'b11: return -1;
      2'b00: return 0;
      2'b01: return 1;
      default: return 99;
    endcase
  endfunction

  function automatic integer ideal_d(input real level);
    return (level > VREF / 4.0) - (level < -VREF / 4.0);
  endfunction

  // the residue at a fixed input with a code, read after a whole conversion with it
  task automatic residue_at(input logic [5:0] value, output real held);
    integer start;
    load(value);
    start = edges;
    wait_until_edge(start + 3);
    held = vres;
  endtask

  real levels [8] = '{-0.39, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.39};
  logic [1:0] bubble_cases [4] = '{2'b00, 2'b01, 2'b11, 2'b10};
  integer bubble_d [4] = '{-1, 0, 1, 0};
  real held_zero, held, unit_shift;
  integer asked, during, rose, fell, write_edge;
  logic [1:0] code_down;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$test$plusargs("avemdac_params"))
      $fatal(1, "avemdac_ctrl_tb: run with +avemdac_params=PATH");

    // 1. reset: code 32 on the lines, valid low, and no write means no valid
    reset_part();
    check_lines(6'd32);
    // PD held through reset, then released by the synchronised request
    expect_pd(1'b0, 0);
    wait_until_edge(STARTUP + 10);
    check(valid_rise < 0, "valid rose with no write");
    check_lines(6'd32);

    // 2. the loader writes early: valid waits for the start-up window
    reset_part();
    wait_until_edge(2);
    load(6'd40);
    check_lines(6'd40);
    wait_until_edge(PD_LATENCY + STARTUP + 6);
    check(valid_rise == PD_LATENCY + STARTUP + 2,
          $sformatf("valid rose after edge %0d with a write at edge 3, expected %0d",
                    valid_rise, PD_LATENCY + STARTUP + 2));
    // a write after valid has risen drops it for one conversion
    load(6'd23);
    check_lines(6'd23);
    wait_until_edge(edges + 3);
    // two writes in a row drop it for two
    load(6'd9);
    load(6'd54);
    check_lines(6'd54);
    wait_until_edge(edges + 4);

    // 3. the loader writes late: valid follows the write by one whole conversion
    reset_part();
    wait_until_edge(STARTUP + 4);
    load(6'd17);
    wait_until_edge(STARTUP + 10);
    check(valid_rise == STARTUP + 7,
          $sformatf("valid rose after edge %0d with a write at edge %0d, expected %0d",
                    valid_rise, STARTUP + 5, STARTUP + 7));

    // 4. bit order: walk a one through the six bits, each line alone, and the
    // residue through the model at a fixed input (a higher code lowers the gain)
    reset_part();
    vin = 0.30;
    residue_at(6'd0, held_zero);
    check_lines(6'd0);
    residue_at(6'd1, held);
    check_lines(6'd1);
    unit_shift = held - held_zero;
    check(unit_shift > 0.0, $sformatf("code 1 moved the residue by %g V, expected a rise",
                                      unit_shift));
    for (int bit_index = 1; bit_index < 6; bit_index++) begin
      real ratio;
      residue_at(6'd1 << bit_index, held);
      check_lines(6'd1 << bit_index);
      ratio = (held - held_zero) / unit_shift;
      $display("code %0d: TRIM lines %b, residue %.6f V, %.2f steps of code 1",
               1 << bit_index, {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0}, held, ratio);
      check(ratio > 0.8 * (1 << bit_index) && ratio < 1.2 * (1 << bit_index),
            $sformatf("code %0d moved the residue by %.2f steps of code 1", 1 << bit_index,
                      ratio));
    end
    // the reversed order that R17 names: code 40 must not reach the stage as 5
    load(6'd40);
    check_lines(6'd40);

    // 5. stage code from the model's decisions, one conversion a level
    reset_part();
    load(6'd32);
    foreach (levels[i]) begin
      integer start;
      @(posedge clk);
      #0.1;
      start = edges;
      vin = levels[i];
      wait_until_edge(start + 1);
      check(decoded(code) == ideal_d(levels[i]),
            $sformatf("code %b (D = %0d) for %.2f V, expected D = %0d", code, decoded(code),
                      levels[i], ideal_d(levels[i])));
      check({model_dh, model_dl} == {levels[i] > VREF / 4.0, levels[i] > -VREF / 4.0},
            $sformatf("model decided (%b, %b) at %.2f V", model_dh, model_dl, levels[i]));
    end

    // 6. the controller's DH and DL driven directly, the bubble among them
    forcing = 1'b1;
    foreach (bubble_cases[i]) begin
      integer start;
      @(negedge clk);
      {forced_dh, forced_dl} = bubble_cases[i];
      start = edges;
      wait_until_edge(start + 1);
      check(decoded(code) == bubble_d[i],
            $sformatf("(DH, DL) = (%b, %b) gave code %b, expected D = %0d", forced_dh,
                      forced_dl, code, bubble_d[i]));
    end
    check(code === 2'b00, "bubble not coded as 2'b00");
    forcing = 1'b0;

    // 7. power-down: a request in mid-conversion, valid low and code held while
    // down, a write while down, and the start-up window again after PD falls
    reset_part();
    vin = 0.30;
    load(6'd45);
    wait_until_edge(PD_LATENCY + STARTUP + 6);
    check(valid === 1'b1 && decoded(code) == 1, "valid code of D = +1 not seen before power-down");
    request(1'b1, asked);
    expect_pd(1'b1, asked);
    rose = edges;
    // the conversion that PD's edge ends ran whole and powered
    check(valid === 1'b1, $sformatf("valid low after edge %0d, where PD rose", rose));
    code_down = code;
    vin = -0.30;
    repeat (6) begin
      wait_until_edge(edges + 1);
      check(valid === 1'b0, $sformatf("valid high after edge %0d in power-down", edges));
      check(code === code_down, $sformatf("code %b after edge %0d in power-down, held %b", code,
                                          edges, code_down));
    end
    load(6'd50);
    check_lines(6'd50);
    wait_until_edge(edges + 4);
    check_lines(6'd50);
    check(code === code_down, "code not held after a write in power-down");
    valid_rise = -1;
    request(1'b0, during);
    expect_pd(1'b0, during);
    fell = edges;
    wait_until_edge(fell + 1);
    check(decoded(code) == -1,
          $sformatf("code %b after the first conversion past power-down, expected D = -1", code));
    expect_wake(fell);
    check_lines(6'd50);
    $display("power-down: requested in conversion %0d, PD rose at edge %0d", asked, rose);
    $display("power-down: released in conversion %0d, PD fell at edge %0d", during, fell);
    $display("power-down: first valid code after edge %0d", valid_rise);

    // 8. power-down with no write keeps the code
    request(1'b1, during);
    expect_pd(1'b1, during);
    wait_until_edge(edges + 10);
    check_lines(6'd50);
    valid_rise = -1;
    request(1'b0, during);
    expect_pd(1'b0, during);
    expect_wake(edges);
    check_lines(6'd50);

    // 9. reset in power-down: PD stays high through and after reset, the code
    // goes back to 32, and the window counts from PD's fall
    request(1'b1, during);
    expect_pd(1'b1, during);
    reset_part();
    repeat (8) begin
      wait_until_edge(edges + 1);
      check(PD === 1'b1, $sformatf("PD low after edge %0d, reset in power-down", edges));
    end
    check_lines(6'd32);
    load(6'd12);
    check_lines(6'd12);
    request(1'b0, during);
    expect_pd(1'b0, during);
    expect_wake(edges);
    check_lines(6'd12);

    // 10. reset in power-down with no write: valid waits for the loader
    request(1'b1, during);
    expect_pd(1'b1, during);
    reset_part();
    request(1'b0, during);
    expect_pd(1'b0, during);
    wait_until_edge(edges + STARTUP + 6);
    check(valid_rise < 0, "valid rose with no write after a reset in power-down");
    check_lines(6'd32);
    load(6'd12);
    write_edge = edges;
    wait_until_edge(write_edge + 4);
    check(valid_rise == write_edge + 2,
          $sformatf("valid rose after edge %0d with a write at edge %0d, expected %0d",
                    valid_rise, write_edge, write_edge + 2));

    $display("checks made: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench is a failure, not a pass
  initial begin
    #1ms;
    $display("avemdac_ctrl_tb: timed out");
    $fatal(1, "timeout");
  end

endmodule
