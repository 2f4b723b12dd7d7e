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

  // Count conversions, one per strobe fall
  always_ff @(negedge strobe or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (count != LAST) count <= count + 7'd1;
  end

  // Decode the controls of the next conversion
  // In reset the decode sees count 0, so the first conversion after reset is
  // the first calibration conversion even if the counter never saw an edge.
  logic [6:0] state;
  logic       active, forced_high;
  logic [3:0] step, tap, ones;

  assign state       = rst_n ? count : '0;
  assign active      = !state[6];
  assign step        = state[5:2];
  assign forced_high = state[1:0] == 2'd1 || state[1:0] == 2'd2;
  assign tap         = (step == 4'd15) ? 4'd15 : step + 4'd1;
  assign ones        = (step == 4'd15) ? 4'd14 : step;

  always_comb begin
    for (int k = 1; k <= 15; k++) begin
      sel[k]       = active && (4'(k) == tap);
      force_val[k] = active && (4'(k) <= ones || (4'(k) == ones + 4'd1 && forced_high));
    end
  end

  assign swap     = active && step == 4'd15;
  assign force_en = active;
  assign cal      = active;

endmodule
