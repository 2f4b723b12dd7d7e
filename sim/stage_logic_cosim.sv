// Stage logic packed for d_cosim

module stage_logic_cosim (
    input  logic [28:0] in_vec,
    output logic [19:0] out_hi,
    output logic [30:0] out_lo
);

  logic signed [11:0] code;
  logic [15:1]        decisions, sel, force_val;
  logic               rst_n, strobe, valid, cal_done, swap, force_en, cal;
  logic signed [15:0] corrected;

  assign {code, decisions, rst_n, strobe} = in_vec;

  stage_logic logic_block (
      .strobe, .rst_n, .code, .decisions, .corrected, .valid, .cal_done, .sel, .swap,
      .force_val, .force_en, .cal
  );

  // Split the output vector in two
  // The ngspice Verilator shim addresses output bits with a 32-bit shift, so
  // no output port may be wider than 32 bits. Both halves are 17 to 32 bits
  // wide, so Verilator keeps them in declaration order.
  assign {out_hi, out_lo} = {rst_n ? corrected : 16'sd0, valid && rst_n, cal_done && rst_n,
                             sel, swap, force_val, force_en, cal};

endmodule
