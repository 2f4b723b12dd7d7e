// Code corrector

module corrector (
    input  logic               ready,
    input  logic signed [11:0] code,
    input  logic signed [16:0] beta_ones,
    input  logic signed [16:0] beta_mid,
    input  logic signed [17:0] operand,
    input  logic [18:0]        recip,
    output logic signed [36:0] product,
    output logic signed [15:0] corrected,
    output logic               valid,
    output logic               cal_done
);

  // Form 4(code + beta_j - beta_15 / 2), exact in quarter codes
  // The code and the prefix sum are held from the strobe rise, and the
  // product settles during the period in which the next stage reads it.
  logic signed [17:0] quarter, factor;
  logic signed [36:0] rounded;
  logic signed [16:0] level;

  assign quarter = (18'(code) <<< 2) + (18'(beta_ones) <<< 1) - 18'(beta_mid);

  // Lend the multiplier to the engine's solve
  // No output is valid before ready, so until then the one multiplier forms
  // the engine's Newton-Raphson products.
  assign factor  = ready ? quarter : operand;
  assign product = factor * $signed({1'b0, recip});

  // Round to whole digitizer codes and clip
  always_comb begin
    rounded = product + (37'sd1 <<< 19);
    level   = 17'(rounded >>> 20);
    if (level > 17'sd32767) corrected = 16'sh7fff;
    else if (level < -17'sd32768) corrected = 16'sh8000;
    else corrected = 16'(level);
  end

  // Flag the outputs once 1/alpha is solved
  assign valid    = ready;
  assign cal_done = ready;

endmodule
