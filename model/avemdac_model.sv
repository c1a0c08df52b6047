`timescale 1ns/1ps

// Real-number model of the first 1.5-bit MDAC stage, one conversion a period.
// In P1 the sampled value tracks the input through a single pole whose time
// constant depends on the input level, and P1's fall freezes it and fires both
// comparators. In P2 the capacitors redistribute the charge with the trimmed
// Cs/Cf, and the amplifier slews and then settles towards its finite-gain value.
module avemdac_model #(
  parameter integer SEED = 1
) (
  input  logic       p1,
  input  logic       p2,
  input  real        vin,
  input  logic [5:0] trim,
  output logic       dh,
  output logic       dl,
  output real        vres
);

  localparam real VREF = 0.4;
  localparam real FULL_SCALE_SWING = 0.4;
  localparam real TRACK_STEP_NS = 0.05;

  // The next stage's bottom plate opens 1 ns before P2 falls, so the residue it
  // holds has settled for the P2 window less that nanosecond.
  localparam real HOLD_LEAD_NS = 1.0;

  // parameters from the block runs
  real gain_db_balanced, gain_db_fullscale;
  real cf_over_cs_0, cf_over_cs_1, cf_over_cs_2;
  real vref_error, residue_offset;
  real slew_v_per_ns, settle_tau_ns;
  real track_tau_0, track_tau_1, track_tau_2;
  real noise_rms;
  real offset_high, offset_low;

  // state
  real vs, vin_last, t_track, t_amplify, vtarget;
  integer seed = SEED;
  bit noiseless;

  // parameter file
  localparam integer PARAMETER_COUNT = 15;
  string names [PARAMETER_COUNT] = '{
    "gain_db_balanced", "gain_db_fullscale", "cf_over_cs_0", "cf_over_cs_1", "cf_over_cs_2",
    "vref_error", "residue_offset", "slew_v_per_ns", "settle_tau_ns",
    "track_tau_0", "track_tau_1", "track_tau_2", "noise_rms",
    "offset_high", "offset_low"};
  real values [PARAMETER_COUNT];
  bit seen [PARAMETER_COUNT];

  function automatic real value_of(input string name);
    foreach (names[i])
      if (names[i] == name)
        return values[i];
    $fatal(1, "avemdac_model: no parameter %s", name);
  endfunction

  task automatic read_parameters;
    string path, line, key;
    real value;
    integer fd, fields, index;
    if (!$value$plusargs("avemdac_params=%s", path))
      $fatal(1, "avemdac_model: no +avemdac_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "avemdac_model: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f", key, value);
      if (fields != 2)
        $fatal(1, "avemdac_model: unreadable line in %s: %s", path, line);
      index = -1;
      foreach (names[i])
        if (names[i] == key)
          index = i;
      if (index < 0)
        $fatal(1, "avemdac_model: unknown parameter %s in %s", key, path);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(fd);
    foreach (seen[i])
      if (!seen[i])
        $fatal(1, "avemdac_model: %s missing from %s", names[i], path);

    gain_db_balanced = value_of("gain_db_balanced");
    gain_db_fullscale = value_of("gain_db_fullscale");
    cf_over_cs_0 = value_of("cf_over_cs_0");
    cf_over_cs_1 = value_of("cf_over_cs_1");
    cf_over_cs_2 = value_of("cf_over_cs_2");
    vref_error = value_of("vref_error");
    residue_offset = value_of("residue_offset");
    slew_v_per_ns = value_of("slew_v_per_ns");
    settle_tau_ns = value_of("settle_tau_ns");
    track_tau_0 = value_of("track_tau_0");
    track_tau_1 = value_of("track_tau_1");
    track_tau_2 = value_of("track_tau_2");
    noise_rms = value_of("noise_rms");
    offset_high = value_of("offset_high");
    offset_low = value_of("offset_low");
    if (slew_v_per_ns <= 0.0 || settle_tau_ns <= 0.0 || track_tau_0 <= 0.0)
      $fatal(1, "avemdac_model: slew rate and time constants must be positive in %s", path);
  endtask

  // tracking time constant against the input level
  function automatic real track_tau(input real v);
    return track_tau_0 + track_tau_1 * v + track_tau_2 * v * v;
  endfunction

  // trimmed Cs/Cf
  function automatic real cs_over_cf(input logic [5:0] code);
    return 1.0 / (cf_over_cs_0 + code * (cf_over_cs_1 + code * cf_over_cs_2));
  endfunction

  // open-loop gain against output swing
  function automatic real open_loop_gain(input real v);
    real gain_db;
    gain_db = gain_db_balanced
            + (gain_db_fullscale - gain_db_balanced) * (v / FULL_SCALE_SWING) ** 2;
    return 10.0 ** (gain_db / 20.0);
  endfunction

  // slewing, then single-pole settling
  function automatic real settling_error(input real step, input real t);
    real size, t_slew;
    size = step < 0.0 ? -step : step;
    t_slew = (size - slew_v_per_ns * settle_tau_ns) / slew_v_per_ns;
    if (t_slew <= 0.0)
      return step * $exp(-t / settle_tau_ns);
    if (t < t_slew)
      return step / size * (size - slew_v_per_ns * t);
    return step / size * slew_v_per_ns * settle_tau_ns * $exp(-(t - t_slew) / settle_tau_ns);
  endfunction

  // first-order tracking, exact for an input that is linear over the step
  task automatic track;
    real dt, tau, slope;
    dt = $realtime - t_track;
    if (dt <= 0.0)
      return;
    tau = track_tau(vin);
    slope = (vin - vin_last) / dt;
    vs = vin - slope * tau + (vs - vin_last + slope * tau) * $exp(-dt / tau);
    vin_last = vin;
    t_track = $realtime;
  endtask

  initial begin
    read_parameters();
    noiseless = $test$plusargs("avemdac_noiseless");
    dh = 1'b0;
    dl = 1'b0;
    vres = 0.0;
    vs = 0.0;
    vin_last = 0.0;
    t_track = 0.0;
    vtarget = 0.0;
  end

  // sampling phase
  always @(posedge p1) begin
    t_track = $realtime;
    vin_last = vin;
    while (p1) begin
      #(TRACK_STEP_NS);
      if (p1)
        track();
    end
  end

  // sample, noise and decisions
  always @(negedge p1) begin
    track();
    if (!noiseless)
      vs = vs + noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    dh = vin > VREF / 4.0 + offset_high;
    dl = vin > -VREF / 4.0 + offset_low;
  end

  // charge redistribution with finite gain
  always @(posedge p2) begin
    real ratio;
    integer d;
    t_amplify = $realtime;
    d = dh + dl - 1;
    ratio = cs_over_cf(trim);
    vtarget = (1.0 + ratio) * vs - ratio * d * (VREF + vref_error);
    vtarget = vtarget / (1.0 + (1.0 + ratio) / open_loop_gain(vtarget)) + residue_offset;
  end

  // residue at the end of P2, settled from the common mode
  always @(negedge p2)
    vres = vtarget - settling_error(vtarget, $realtime - t_amplify - HOLD_LEAD_NS);

endmodule
