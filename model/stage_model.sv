// Stage model top

module stage_model;

  timeunit 1ps;
  timeprecision 1ps;

  import model_config::*;

  localparam longint PERIOD = 50000;
  localparam longint RESET_RELEASE = 2 * PERIOD + 10000;
  localparam longint SAMPLE = 22000;
  localparam longint STROBE_RISE = 48500;
  localparam longint STROBE_FALL = 49200;
  localparam longint RECORD = 48800;
  localparam real    TWO_PI = 6.283185307179586;
  localparam real    CONVERSION_TIME = 50.0e-9;

  // Stimulus and run settings
  string       parameter_path, record_path, level_path;
  int          first, count, total, record;
  bit          sine, noise_on;
  real         amplitude, frequency;
  real         levels [$];
  logic [63:0] seed;

  // Stage signals
  logic               strobe = 1'b0, rst_n = 1'b0, draw = 1'b0;
  real                source_mdac = 0.0, source_comparator = 0.0, noise_rms = 0.0;
  real                v_mdac, v_comparator, noise, residue;
  logic               mdac_sel_error, comparator_sel_error;
  logic [15:1]        decisions, sel, force_val;
  logic               swap, force_en, cal, valid, cal_done;
  logic signed [11:0] code;
  logic signed [15:0] corrected;

  model_calmux mdac_input (
      .vin(source_mdac), .cal, .sel, .vout(v_mdac), .sel_error(mdac_sel_error)
  );

  model_calmux comparator_input (
      .vin(source_comparator), .cal, .sel, .vout(v_comparator),
      .sel_error(comparator_sel_error)
  );

  model_noise noise_source (.draw, .seed, .rms(noise_rms), .value(noise));

  model_subadc subadc (.vin(v_comparator), .force_en, .force_val, .decisions);

  model_mdac mdac (.vin(v_mdac), .noise, .decisions, .swap, .residue);

  model_digitizer digitizer (.residue, .code);

  stage_logic logic_block (
      .strobe, .rst_n, .code, .decisions, .corrected, .valid, .cal_done, .sel, .swap,
      .force_val, .force_en, .cal
  );

  // Input of conversion n at time t from the first sampling instant
  function automatic real stimulus(input int n, input real t);
    if (sine) return amplitude * $sin(TWO_PI * frequency * t);
    else if (n < first) return 0.0;
    else return levels[n - first];
  endfunction

  // Read the stimulus settings
  task automatic read_settings();
    int file, fields, number;
    string line, rest;
    real value;

    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "model: +parameters is missing");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model: +record is missing");
    if (!$value$plusargs("first=%d", first) || first < 0) $fatal(1, "model: +first is missing");
    if (!$value$plusargs("count=%d", count) || count <= 0) $fatal(1, "model: +count is missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 64'd1;
    noise_on = !$test$plusargs("noise_off");
    sine = $value$plusargs("levels=%s", level_path) == 0;

    if (sine) begin
      if (!$value$plusargs("sine_amplitude=%f", amplitude) ||
          !$value$plusargs("sine_frequency=%f", frequency))
        $fatal(1, "model: give +levels or both +sine_amplitude and +sine_frequency");
      return;
    end

    // Read one level a line
    file = $fopen(level_path, "r");
    if (file == 0) $fatal(1, "model: cannot open the level file %s", level_path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      fields = $sscanf(line, "%f%s", value, rest);
      if (fields != 1 || value != value)
        $fatal(1, "%s:%0d: a level must be one number", level_path, number);
      levels.push_back(value);
    end
    $fclose(file);
    if (levels.size() != count)
      $fatal(1, "model: %s holds %0d levels, %0d expected", level_path, levels.size(), count);
  endtask

  // Clock the logic, strobes in reset included
  always begin
    #(STROBE_RISE) strobe = 1'b1;
    #(STROBE_FALL - STROBE_RISE) strobe = 1'b0;
    #(PERIOD - STROBE_FALL);
  end

  initial begin
    #(RESET_RELEASE) rst_n = 1'b1;
  end

  // Run the conversions
  initial begin
    read_settings();
    read_parameters(parameter_path);
    noise_rms = noise_on ? noise_v : 0.0;
    total = first + count;
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "model: cannot write %s", record_path);
    $fdisplay(record, "# n vin code decisions corrected valid cal_done sel swap force_val force_en cal");

    for (int n = 0; n < total; n++) begin : convert
      int          sampled_cal, sampled_swap, sampled_force_en;
      logic [15:1] sampled_sel, sampled_force;

      // Sample the input with the controls set after the last strobe
      #((n + 2) * PERIOD + SAMPLE - $time);
      sampled_cal = cal;
      sampled_sel = sel;
      sampled_swap = swap;
      sampled_force = force_val;
      sampled_force_en = force_en;
      source_mdac = stimulus(n, n * CONVERSION_TIME);
      source_comparator = stimulus(n, n * CONVERSION_TIME + skew);
      draw = 1'b1;
      #1 draw = 1'b0;
      if (mdac_sel_error || comparator_sel_error)
        $fatal(1, "model: conversion %0d selects taps %b in calibration", n, sel);

      // Record the outputs registered at this strobe
      #((n + 2) * PERIOD + RECORD - $time);
      $fdisplay(record, "%0d %.12e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", n, v_mdac, code,
                decisions, corrected, valid, cal_done, sampled_sel, sampled_swap, sampled_force,
                sampled_force_en, sampled_cal);
    end

    $fdisplay(record, "end %0d", total);
    $fclose(record);
    $finish;
  end

endmodule
