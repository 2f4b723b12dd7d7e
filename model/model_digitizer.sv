// Residue digitizer

module model_digitizer (
    input  real                residue,
    output logic signed [11:0] code
);

  import model_config::*;

  real level;

  // Round to the nearest code and clip at 12 bits
  always @* begin
    level = $floor(residue / lsb + 0.5);
    if (level > 2047.0) code = 12'sd2047;
    else if (level < -2048.0) code = -12'sd2048;
    else code = 12'($rtoi(level));
  end

endmodule
