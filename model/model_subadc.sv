// Sub-ADC comparators

module model_subadc (
    input  real         vin,
    input  logic        force_en,
    input  logic [15:1] force_val,
    output logic [15:1] decisions
);

  import model_config::*;

  always @* begin
    for (int i = 1; i <= 15; i++)
      decisions[i] = force_en ? force_val[i] : vin > threshold[i];
  end

endmodule
