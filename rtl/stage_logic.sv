// Stage calibration and correction logic

module stage_logic (
    input  logic               strobe,
    input  logic               rst_n,
    input  logic signed [11:0] code,
    input  logic [15:1]        decisions,
    output logic signed [15:0] corrected,
    output logic               valid,
    output logic               cal_done,
    output logic [15:1]        sel,
    output logic               swap,
    output logic [15:1]        force_val,
    output logic               force_en,
    output logic               cal
);

  localparam int FRAC = 24;

  logic [6:0]         count;
  logic [3:0]         ones;
  logic signed [18:0] beta_ones, beta_mid;
  logic [FRAC+1:0]    recip;
  logic               ready;

  // Count the thermometer code
  always_comb begin
    ones = '0;
    for (int k = 1; k <= 15; k++) ones = ones + 4'(decisions[k]);
  end

  cal_sequencer sequencer (
      .strobe, .rst_n, .count, .sel, .swap, .force_val, .force_en, .cal
  );

  cal_engine #(.FRAC(FRAC)) engine (
      .strobe, .rst_n, .count, .code, .ones, .beta_ones, .beta_mid, .recip, .ready
  );

  corrector #(.FRAC(FRAC)) correct (
      .strobe, .rst_n, .ready, .active(cal), .code, .beta_ones, .beta_mid, .recip,
      .corrected, .valid, .cal_done
  );

endmodule
