// Code corrector

module corrector #(
    parameter int FRAC = 18
) (
    input  logic               strobe,
    input  logic               rst_n,
    input  logic               ready,
    input  logic               active,
    input  logic signed [11:0] code,
    input  logic signed [18:0] beta_ones,
    input  logic signed [18:0] beta_mid,
    input  logic [FRAC+1:0]    recip,
    input  logic signed [FRAC+7:0] error,
    output logic signed [2*FRAC+11:0] lent,
    output logic signed [15:0] corrected,
    output logic               valid,
    output logic               cal_done
);

  // Form 4(code + beta_j - beta_15 / 2), exact in quarter codes
  // The code and the prefix sum are held from the strobe rise, and the
  // product settles during the period in which the next stage reads it.
  logic signed [21:0]        quarter;
  logic signed [FRAC+7:0]    operand;
  logic signed [2*FRAC+11:0] product;
  logic signed [2*FRAC+11:0] rounded;
  logic signed [22:0]        level;

  assign quarter = (22'(code) <<< 2) + (22'(beta_ones) <<< 1) - 22'(beta_mid);

  // Lend the multiplier to the engine's solve
  // No output is valid before ready, so until then the one multiplier forms
  // the engine's Newton-Raphson product of x and 2 - alpha x.
  assign operand = ready ? (FRAC+8)'(quarter) : error;
  assign product = (2*FRAC+12)'(operand) * (2*FRAC+12)'($signed({1'b0, recip}));
  assign lent    = product;

  // Round to whole digitizer codes and clip
  always_comb begin
    rounded = product + (2*FRAC+12)'(1 <<< (FRAC + 1));
    level   = 23'(rounded >>> (FRAC + 2));
    if (level > 23'sd32767) corrected = 16'sh7fff;
    else if (level < -23'sd32768) corrected = 16'sh8000;
    else corrected = 16'(level);
  end

  // Flag the result of the captured code
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      valid    <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      valid    <= ready && !active;
      cal_done <= ready;
    end
  end

endmodule
