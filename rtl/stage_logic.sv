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

  logic [6:0]         count;
  logic [3:0]         ones, held_ones;
  logic signed [11:0] held_code;
  logic [15:0]        beta_ones, beta_mid;
  logic signed [17:0] operand;
  logic [17:0]        recip;
  logic signed [35:0] product;
  logic               ready;

  // Count the thermometer code
  always_comb begin
    ones = '0;
    for (int k = 1; k <= 15; k++) ones = ones + 4'(decisions[k]);
  end

  // Capture the conversion at the strobe rise
  // The code follows the residue up to the strobe, so these registers are its
  // only sampler. All arithmetic works on the held values during the next
  // period.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      held_code <= '0;
      held_ones <= '0;
    end else begin
      held_code <= code;
      held_ones <= ones;
    end
  end

  cal_sequencer sequencer (
      .strobe, .rst_n, .count, .sel, .swap, .force_val, .force_en, .cal
  );

  cal_engine engine (
      .strobe, .rst_n, .count, .code(held_code), .ones(held_ones), .product, .beta_ones,
      .beta_mid, .operand, .recip, .ready
  );

  corrector correct (
      .ready, .code(held_code), .beta_ones, .beta_mid, .operand, .recip, .product, .corrected,
      .valid, .cal_done
  );

endmodule
