// Calibration engine

module cal_engine (
    input  logic               strobe,
    input  logic               rst_n,
    input  logic [6:0]         count,
    input  logic signed [11:0] code,
    input  logic [3:0]         ones,
    input  logic signed [36:0] product,
    output logic signed [16:0] beta_ones,
    output logic signed [16:0] beta_mid,
    output logic signed [17:0] operand,
    output logic [18:0]        recip,
    output logic               ready
);

  // First guess 4/3 - 7 alpha / 16, within 2.4% of 1/alpha from 1.3 to 1.8
  localparam logic [18:0] GUESS = 19'h55600;

  logic [6:0]         held_count;
  logic               active;
  logic [3:0]         step;
  logic signed [13:0] diff, jump;
  logic signed [16:0] beta [1:15];
  logic signed [16:0] beta_total, beta_step, beta_last;
  logic signed [17:0] deviation;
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

  // Accumulate A - B - B + A over each step
  assign beta_step = (step == 4'd0) ? '0 : beta[step];
  assign beta_last = beta_step + 17'(jump);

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

  // Newton-Raphson steps x + x d with d = 1 - alpha x, alpha = beta_total / 2^15
  // The corrector's multiplier is idle until the solve ends, so it forms
  // alpha x and x d on alternate conversions. x has 18 fraction bits and d 22,
  // clipped to +-1/32, which the guess stays well inside.
  logic [18:0]        guess, next;
  logic signed [37:0] shortfall;
  logic signed [26:0] fine;

  assign guess     = beta_last < 0 ? '0 : GUESS - 19'((20'(beta_last) * 20'd7) >>> 1);
  assign shortfall = (38'sd1 <<< 33) - 38'(product);
  assign fine      = 27'(shortfall >>> 11);
  assign next      = recip + 19'((product + (37'sd1 <<< 21)) >>> 22);
  assign operand   = solved[0] ? 18'(beta_total) : deviation;

  // Solve 1/alpha over the four conversions after calibration
  // The solver follows the live count, so ready comes at the same conversion
  // as with an unheld code. The guess meets the last step of the calibration
  // at the same edge and takes that step's sum, beta_last.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      recip     <= '0;
      deviation <= '0;
      solved    <= '0;
      ready     <= 1'b0;
    end else if (count[6] && !ready) begin
      if (solved == 3'd0) recip <= guess;
      else if (solved[0]) begin
        if (fine > 27'sd131071) deviation <= 18'sd131071;
        else if (fine < -27'sd131072) deviation <= -18'sd131072;
        else deviation <= 18'(fine);
      end else recip <= next;
      solved <= solved + 3'd1;
      ready  <= solved == 3'd4;
    end
  end

endmodule
