// Calibration engine

module cal_engine #(
    parameter int FRAC = 18
) (
    input  logic               strobe,
    input  logic               rst_n,
    input  logic [6:0]         count,
    input  logic signed [11:0] code,
    input  logic [3:0]         ones,
    input  logic signed [2*FRAC+11:0] lent,
    output logic signed [18:0] beta_ones,
    output logic signed [18:0] beta_mid,
    output logic signed [FRAC+7:0] error,
    output logic [FRAC+1:0]    recip,
    output logic               ready
);

  localparam logic signed [FRAC+10:0] RECIP_MAX = (1 <<< (FRAC + 2)) - 1;

  logic [6:0]         held_count;
  logic               active;
  logic [3:0]         step;
  logic signed [13:0] diff, jump;
  logic signed [18:0] beta [1:15];
  logic signed [18:0] beta_total, beta_step, beta_last;
  logic [2:0]         solved;

  // Hold the count of the conversion whose code is held
  // The code is captured at the strobe rise, so each step runs one edge later
  // than its conversion.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) held_count <= '0;
    else held_count <= count;
  end

  assign active = !held_count[6];
  assign step   = held_count[5:2];
  assign jump   = diff + 14'(code);

  // Newton-Raphson step x(2 - alpha x), alpha = beta_total / 2^15
  // The engine forms the error 2 - alpha x. The corrector's multiplier, idle
  // until the solve ends, lends the product x times the error.
  logic signed [FRAC+21:0] product;
  logic signed [FRAC+10:0] scaled;
  logic [FRAC+1:0]         first, next;

  assign product = (FRAC+22)'(beta_total) * (FRAC+22)'($signed({1'b0, recip}));
  assign error   = (FRAC+8)'(2 <<< FRAC) - (FRAC+8)'(product >>> 15);
  assign scaled  = (FRAC+11)'(lent >>> FRAC);

  always_comb begin
    if (scaled < 0) next = '0;
    else if (scaled > RECIP_MAX) next = '1;
    else next = scaled[FRAC+1:0];
  end

  // First step from x = 1/2, only shifts and adds
  logic signed [FRAC+7:0] error_half;

  assign error_half = (FRAC+8)'(2 <<< FRAC) - (FRAC+8)'((FRAC+22)'(beta_last) <<< (FRAC - 16));
  assign first      = (error_half < 0) ? '0 : (FRAC+2)'(error_half >>> 1);

  // Accumulate A - B - B + A over each step
  assign beta_step = (step == 4'd0) ? '0 : beta[step];
  assign beta_last = beta_step + 19'(jump);

  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      diff       <= '0;
      beta_total <= '0;
      for (int j = 1; j <= 15; j++) beta[j] <= '0;
    end else if (active) begin
      case (held_count[1:0])
        2'd0:    diff <= 14'(code);
        2'd3: begin
          if (step == 4'd15) beta_total <= beta_last;
          else beta[step+1] <= beta_last;
        end
        default: diff <= diff - 14'(code);
      endcase
    end
  end

  // Select the prefix sums for the correction
  assign beta_ones = (ones == 4'd0) ? '0 : beta[ones];
  assign beta_mid  = beta[15];

  // Solve 1/alpha, one step per conversion after calibration
  // The solver follows the live count, so ready comes at the same conversion
  // as with an unheld code. Its first step meets the last step of the
  // calibration at the same edge and takes that step's sum, beta_last, in
  // place of beta_total. With x fixed at one half it is only shifts and adds.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      recip  <= '0;
      solved <= '0;
      ready  <= 1'b0;
    end else if (count[6] && !ready) begin
      recip  <= (solved == 3'd0) ? first : next;
      solved <= solved + 3'd1;
      ready  <= solved == 3'd3;
    end
  end

endmodule
