// Calibration logic testbench on the stage model

module logic_tb;

  timeunit 1ps;
  timeprecision 1ps;

  import model_config::*;

  localparam longint PERIOD = 50000;
  localparam longint SAMPLE = 22000;
  localparam longint STROBE_RISE = 48500;
  localparam longint STROBE_FALL = 49200;
  localparam longint CHECK = 48800;
  localparam int     REPORTED = 20;
  localparam int     EXPECTED_MAX = 256;

  // Expected controls, valid and cal_done by conversion, from the reference
  // arithmetic. The last line holds for every later conversion.
  int          expected_count;
  logic [15:1] expected_sel [0:EXPECTED_MAX-1];
  logic [15:1] expected_force [0:EXPECTED_MAX-1];
  logic        expected_swap [0:EXPECTED_MAX-1];
  logic        expected_force_en [0:EXPECTED_MAX-1];
  logic        expected_cal [0:EXPECTED_MAX-1];
  logic        expected_valid [0:EXPECTED_MAX-1];
  logic        expected_done [0:EXPECTED_MAX-1];

  // Known inputs after calibration
  real levels [$];

  // Unequal unit errors, rising with k
  real unit_errors [1:16];

  int  failures = 0, checks = 0, first_valid;
  bit  lag;
  longint period_base = 0;

  logic               strobe = 1'b0, rst_n = 1'b0;
  real                source = 0.0, quiet = 0.0;
  real                v_mdac, v_comparator, residue;
  logic               mdac_sel_error, comparator_sel_error;
  logic [15:1]        decisions, sel, force_val;
  logic               swap, force_en, cal, valid, cal_done;
  logic signed [11:0] code, code_fed = '0, code_previous = '0;
  logic signed [15:0] corrected;

  model_calmux mdac_input (
      .vin(source), .cal, .sel, .vout(v_mdac), .sel_error(mdac_sel_error)
  );

  model_calmux comparator_input (
      .vin(source), .cal, .sel, .vout(v_comparator), .sel_error(comparator_sel_error)
  );

  model_subadc subadc (.vin(v_comparator), .force_en, .force_val, .decisions);

  model_mdac mdac (.vin(v_mdac), .noise(quiet), .decisions, .swap, .residue);

  model_digitizer digitizer (.residue, .code);

  stage_logic dut (
      .strobe, .rst_n, .code(code_fed), .decisions, .corrected, .valid, .cal_done, .sel,
      .swap, .force_val, .force_en, .cal
  );

  always begin
    #(STROBE_RISE) strobe = 1'b1;
    #(STROBE_FALL - STROBE_RISE) strobe = 1'b0;
    #(PERIOD - STROBE_FALL);
  end

  task automatic fail(input string text);
    failures++;
    if (failures <= REPORTED) $display("logic_tb: %s", text);
    if (failures == REPORTED + 1) $display("logic_tb: further failures not listed");
  endtask

  task automatic read_expected();
    string path, line;
    int    file, fields, n, sel_mask, swap_bit, force_mask, force_en_bit, cal_bit, valid_bit,
           done_bit;

    if (!$value$plusargs("expected=%s", path)) $fatal(1, "logic_tb: +expected is missing");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open %s", path);
    expected_count = 0;
    first_valid = -1;
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%d %d %d %d %d %d %d %d", n, sel_mask, swap_bit, force_mask,
                       force_en_bit, cal_bit, valid_bit, done_bit);
      if (fields != 8 || n != expected_count || n >= EXPECTED_MAX)
        $fatal(1, "logic_tb: %s line %0d is garbled", path, expected_count + 1);
      expected_sel[n] = sel_mask;
      expected_swap[n] = swap_bit;
      expected_force[n] = force_mask;
      expected_force_en[n] = force_en_bit;
      expected_cal[n] = cal_bit;
      expected_valid[n] = valid_bit;
      expected_done[n] = done_bit;
      if (valid_bit && first_valid < 0) first_valid = n;
      expected_count++;
    end
    $fclose(file);
    if (expected_count == 0 || first_valid < 0)
      $fatal(1, "logic_tb: %s holds no valid conversion", path);
  endtask

  // Set the parameters with the unit errors rising or falling with k
  // The comparators carry unequal offsets and the MDAC an output offset, so
  // the decisions and the residues are not those of an ideal stage.
  task automatic set_case(input string name, input bit falling);
    real comparator_offset, sum_ratio, error;
    clear_parameters();
    set_parameter("vref", 0.8, name);
    set_parameter("lsb", 0.8 / 8192.0, name);
    set_parameter("offset", 2.5e-3, name);
    set_parameter("tau", 4.0e-9, name);
    set_parameter("t_amp", 24.85e-9, name);
    set_parameter("skew", 0.0, name);
    set_parameter("noise_v", 0.0, name);
    sum_ratio = 0.0;
    for (int k = 1; k <= 16; k++) begin
      error = falling ? unit_errors[17 - k] : unit_errors[k];
      set_parameter($sformatf("ratio_%0d", k), 1.45 / 16.0 * (1.0 + error), name);
      sum_ratio += 1.45 / 16.0 * (1.0 + error);
    end
    set_parameter("alpha", sum_ratio, name);
    for (int i = 1; i <= 15; i++) begin
      comparator_offset = 1.0e-3 * ((i * 7) % 11 - 5);
      set_parameter($sformatf("threshold_%0d", i), (i - 8) * 0.1 + comparator_offset, name);
      set_parameter($sformatf("cal_input_%0d", i), (i - 8) * 0.1, name);
    end
    check_parameters(name);
  endtask

  // Worst corrected error that quantization alone can give, in codes
  // Each code rounds by half a code at most, so each jump A - B is within one code,
  // beta_j - beta_15 / 2 within 7.5 and the sum of the 16 jumps within 16. The
  // corrector's own rounding and 1/alpha add less than one code.
  function automatic real bound(input real level, input real alpha_measured);
    return 8.0 / alpha_measured + (level < 0 ? -level : level) * 16.0 / (16384.0 * alpha_measured)
           + 1.0;
  endfunction

  task automatic run_case(input string name);
    real sum_ratio, gain, alpha_measured, level, expected_code, error, worst;
    int  total, row;

    sum_ratio = 0.0;
    for (int k = 1; k <= 16; k++) sum_ratio += ratio[k];
    gain = 1.0 - $exp(-t_amp / tau);
    alpha_measured = gain * sum_ratio * vref / (8192.0 * lsb);
    total = first_valid + levels.size();
    worst = 0.0;
    $display("logic_tb: case %s, %0d conversions", name, total);

    // Reset for two periods
    period_base = $time / PERIOD;
    #((period_base * PERIOD + 1000) - $time) rst_n = 1'b0;
    #((period_base + 2) * PERIOD + 10000 - $time) rst_n = 1'b1;

    for (int n = 0; n < total; n++) begin : convert
      row = n < expected_count ? n : expected_count - 1;

      // Check the controls set for this conversion
      #((period_base + 2 + n) * PERIOD + SAMPLE - $time);
      checks += 5;
      if (sel !== expected_sel[row] || swap !== expected_swap[row]
          || force_val !== expected_force[row] || force_en !== expected_force_en[row]
          || cal !== expected_cal[row])
        fail($sformatf("%s conversion %0d: controls sel %b swap %b force %b en %b cal %b",
                       name, n, sel, swap, force_val, force_en, cal));
      if (mdac_sel_error || comparator_sel_error)
        fail($sformatf("%s conversion %0d: select %b in calibration", name, n, sel));

      // Convert, with the code of the last conversion if lagged
      level = n < first_valid ? 0.0 : levels[n - first_valid];
      code_previous = code;
      source = level;
      #1;
      code_fed = lag ? code_previous : code;

      // Check the outputs registered at the strobe
      #((period_base + 2 + n) * PERIOD + CHECK - $time);
      checks += 2;
      if (valid !== expected_valid[row] || cal_done !== expected_done[row])
        fail($sformatf("%s conversion %0d: valid %b cal_done %b", name, n, valid, cal_done));
      if (n >= first_valid) begin
        checks++;
        expected_code = (alpha * level + offset) / (sum_ratio * lsb);
        error = corrected - expected_code;
        if ((error < 0 ? -error : error) / bound(expected_code, alpha_measured) > worst)
          worst = (error < 0 ? -error : error) / bound(expected_code, alpha_measured);
        if (!(error <= bound(expected_code, alpha_measured)
              && error >= -bound(expected_code, alpha_measured)))
          fail($sformatf("%s conversion %0d: corrected %0d for %.4f V, expected %.1f +- %.1f",
                         name, n, corrected, level, expected_code,
                         bound(expected_code, alpha_measured)));
      end
    end

    $display("logic_tb: case %s, worst corrected error %.2f of its bound", name, worst);

    // Leave the strobe of the last conversion
    #((period_base + 2 + total) * PERIOD - $time);
  endtask

  initial begin
    read_expected();
    lag = $test$plusargs("lag");
    if (lag) $display("logic_tb: code lags the decisions by one conversion");

    unit_errors[1] = -0.014;
    unit_errors[2] = -0.012;
    unit_errors[3] = -0.009;
    unit_errors[4] = -0.008;
    unit_errors[5] = -0.006;
    unit_errors[6] = -0.003;
    unit_errors[7] = -0.002;
    unit_errors[8] = 0.001;
    unit_errors[9] = 0.002;
    unit_errors[10] = 0.004;
    unit_errors[11] = 0.005;
    unit_errors[12] = 0.007;
    unit_errors[13] = 0.008;
    unit_errors[14] = 0.010;
    unit_errors[15] = 0.011;
    unit_errors[16] = 0.013;

    // Levels across full scale, then either side of every threshold
    for (int k = 0; k < 64; k++) levels.push_back(-0.7875 + 0.025 * k);
    for (int i = 1; i <= 15; i++) begin
      levels.push_back((i - 8) * 0.1 - 0.0021);
      levels.push_back((i - 8) * 0.1 + 0.0019);
    end
    levels.push_back(-0.7999);
    levels.push_back(0.7999);

    set_case("increasing", 1'b0);
    run_case("increasing");
    set_case("decreasing", 1'b1);
    run_case("decreasing");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
