// Calibration input mux

module model_calmux (
    input  real         vin,
    input  logic        cal,
    input  logic [15:1] sel,
    output real         vout,
    output logic        sel_error
);

  import model_config::*;

  // Short the input to the selected tap in calibration
  // A select that is not one-hot gives zero volts and raises sel_error, so
  // the level above decides whether that stops the run.
  always @* begin
    vout = vin;
    sel_error = 1'b0;
    if (cal !== 1'b0) begin
      vout = 0.0;
      sel_error = cal !== 1'b1 || $countones(sel) != 1 || ^sel === 1'bx;
      if (!sel_error)
        for (int tap = 1; tap <= 15; tap++)
          if (sel[tap]) vout = cal_input[tap];
    end
  end

endmodule
