// Code corrector

module corrector (
    input  logic               ready,
    input  logic signed [11:0] code,
    input  logic [15:0]        beta_ones,
    input  logic [15:0]        beta_mid,
    input  logic signed [17:0] operand,
    input  logic [17:0]        recip,
    output logic signed [35:0] product,
    output logic signed [15:0] corrected,
    output logic               valid,
    output logic               cal_done
);

  // Form 4(code + beta_j - beta_15 / 2), exact in quarter codes
  // The code and the prefix sum are held from the strobe rise, and the
  // product settles during the period in which the next stage reads it.
  logic signed [17:0] quarter, factor;

  assign quarter = (18'(code) <<< 2) + 18'({beta_ones, 1'b0}) - 18'(beta_mid);

  // Lend the multiplier to the engine's solve
  // No output is valid before ready, so until then the one multiplier forms
  // the engine's Newton-Raphson products.
  assign factor = ready ? quarter : operand;

  // Multiply and round to whole digitizer codes
  // quarter is within 2^17 and 1/alpha under 1, so the level fits 16 bits.
  assign product   = factor * $signed({1'b0, recip}) + (36'sd1 <<< 19);
  assign corrected = 16'(product >>> 20);

  // Flag the outputs once 1/alpha is solved
  assign valid    = ready;
  assign cal_done = ready;

endmodule
