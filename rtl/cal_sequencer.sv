// Calibration sequencer

module cal_sequencer (
    input  logic        strobe,
    input  logic        rst_n,
    output logic [6:0]  count,
    output logic [15:1] sel,
    output logic        swap,
    output logic [15:1] force_val,
    output logic        force_en,
    output logic        cal
);

  localparam logic [6:0] LAST = 7'd64;

  logic [6:0] next;

  assign next = (count == LAST) ? count : count + 7'd1;

  // Count conversions, one per strobe fall
  always_ff @(negedge strobe or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= next;
  end

  // Decode the controls of one conversion
  function automatic logic [32:0] decode(input logic [6:0] state);
    logic        active, forced_high;
    logic [3:0]  step, tap, ones;
    logic [15:1] taps, forced;
    begin
      active      = !state[6];
      step        = state[5:2];
      forced_high = state[1:0] == 2'd1 || state[1:0] == 2'd2;
      tap         = (step == 4'd15) ? 4'd15 : step + 4'd1;
      ones        = (step == 4'd15) ? 4'd14 : step;
      for (int k = 1; k <= 15; k++) begin
        taps[k]   = active && (4'(k) == tap);
        forced[k] = active && (4'(k) <= ones || (4'(k) == ones + 4'd1 && forced_high));
      end
      decode = {taps, active && step == 4'd15, forced, active, active};
    end
  endfunction

  // Register the controls of the next conversion beside the count
  // p1 rises 1.8 ns after the strobe fall, so the controls leave flip-flops
  // with no decode behind them. The registers hold the difference from the
  // decode of count 0, so that registers at zero give the controls of the
  // first calibration conversion: after reset, and in a simulation whose
  // reset had no falling edge, as if the counter had never seen an edge.
  logic [32:0] changed;

  always_ff @(negedge strobe or negedge rst_n) begin
    if (!rst_n) changed <= '0;
    else changed <= decode(next) ^ decode('0);
  end

  assign {sel, swap, force_val, force_en, cal} = changed ^ decode('0);

endmodule
