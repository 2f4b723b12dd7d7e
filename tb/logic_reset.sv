// Calibration logic reset test

module logic_reset;

  timeunit 1ps;
  timeprecision 1ps;

  localparam int OUTPUT_BITS = 50;

  logic               strobe, rst_n;
  logic signed [11:0] code;
  logic [15:1]        decisions, sel, force_val;
  logic               swap, force_en, cal, valid, cal_done;
  logic signed [15:0] corrected;
  logic [OUTPUT_BITS-1:0] outputs;

  int unknowns = 0, checks = 0;

  stage_logic dut (
      .strobe, .rst_n, .code, .decisions, .corrected, .valid, .cal_done, .sel, .swap,
      .force_val, .force_en, .cal
  );

  assign outputs = {corrected, valid, cal_done, sel, swap, force_val, force_en, cal};

  // Count the output bits that are x or z
  task automatic check(input string when);
    int count;
    count = 0;
    for (int b = 0; b < OUTPUT_BITS; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz) count++;
    if (count > 0) $display("logic_reset: %0d unknown output bits %s: %b", count, when, outputs);
    unknowns += count;
    checks++;
  endtask

  task automatic strobe_pulse(input string when);
    #1000 strobe = 1'b1;
    #1000 check({"after a strobe rise ", when});
    strobe = 1'b0;
    #1000 check({"after a strobe fall ", when});
  endtask

  // Feed codes and decisions like a stage in calibration and conversion
  // The forced comparators follow force_val, and a calibration code is
  // positive when the comparator of the selected tap is forced low.
  task automatic convert(input int n);
    decisions = force_en ? force_val : 15'((1 << (n % 16)) - 1);
    code = cal ? ((force_val & sel) != 0 ? -12'sd745 : 12'sd740) : 12'(n * 37 % 1500 - 750);
    strobe_pulse($sformatf("in conversion %0d", n));
  endtask

  task automatic hold_reset(input string when);
    rst_n = 1'b0;
    #1000 check({"with reset asserted ", when});

    // Strobe in reset with unknown data and an unknown strobe
    code = 'x;
    decisions = 'x;
    repeat (2) strobe_pulse({"in reset with unknown inputs ", when});
    strobe = 1'bx;
    #1000 check({"with an unknown strobe in reset ", when});
    strobe = 1'b0;
    #1000 check({"in reset ", when});

    // Strobe in reset with known data
    code = 12'sd100;
    decisions = 15'h00ff;
    repeat (2) strobe_pulse({"in reset with known inputs ", when});

    rst_n = 1'b1;
    #1000 check({"after reset release ", when});
  endtask

  initial begin
    strobe = 1'bx;
    rst_n = 1'bx;
    code = 'x;
    decisions = 'x;

    // Reset from power-up, then calibrate and convert
    #1000 hold_reset("at power-up");
    for (int n = 0; n < 80; n++) convert(n);

    // Reset again with the logic calibrated
    hold_reset("after calibration");
    for (int n = 0; n < 8; n++) convert(n);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
