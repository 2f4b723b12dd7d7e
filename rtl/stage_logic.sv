// Stage calibration and correction logic

module stage_logic (
    input  logic [28:0] in_vec,
    output logic [19:0] out_hi,
    output logic [30:0] out_lo
);

  localparam int FRAC = 24;

  logic signed [11:0] code;
  logic [15:1]        d;
  logic               rst_n, strobe;

  logic [6:0]         count;
  logic [15:1]        sel, force_val;
  logic               swap, force_en, cal;
  logic [3:0]         ones;
  logic signed [18:0] beta_ones, beta_mid;
  logic [FRAC+1:0]    recip;
  logic               ready;
  logic signed [15:0] corrected;
  logic               valid, cal_done;
  logic [50:0]        out_vec;

  assign {code, d, rst_n, strobe} = in_vec;

  // Count the thermometer code
  always_comb begin
    ones = '0;
    for (int k = 1; k <= 15; k++) ones = ones + 4'(d[k]);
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

  // Split the output vector in two
  // The ngspice Verilator shim addresses output bits with a 32-bit shift, so
  // no output port may be wider than 32 bits. Both halves are 17 to 32 bits
  // wide, so Verilator keeps them in declaration order.
  assign out_vec = {rst_n ? corrected : 16'sd0, valid && rst_n, cal_done && rst_n,
                    sel, swap, force_val, force_en, cal};
  assign {out_hi, out_lo} = out_vec;

endmodule
