// MDAC residue

module model_mdac (
    input  real         vin,
    input  real         noise,
    input  logic [15:1] decisions,
    input  logic        swap,
    output real         residue
);

  import model_config::*;

  // Sign of unit k, unit 16 shorted unless swapped in for unit 15
  function automatic real unit_sign(input int k, input logic [15:1] d, input logic swapped);
    if (k <= 14) return d[k] ? 1.0 : -1.0;
    else if (k == 15) return swapped ? 0.0 : (d[15] ? 1.0 : -1.0);
    else return swapped ? (d[15] ? 1.0 : -1.0) : 0.0;
  endfunction

  always @* begin : amplify
    real settled;

    // Amplify the input and its noise, subtract the references
    settled = alpha * (vin + noise) + offset;
    for (int k = 1; k <= 16; k++)
      settled = settled - unit_sign(k, decisions, swap) * ratio[k] * vref;

    // Settle from zero over the amplify time
    residue = settled * (1.0 - $exp(-t_amp / tau));
  end

endmodule
