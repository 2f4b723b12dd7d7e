// Calibration engine

module cal_engine (
    input  logic               strobe,
    input  logic               rst_n,
    input  logic [6:0]         count,
    input  logic signed [11:0] code,
    input  logic [3:0]         ones,
    input  logic signed [35:0] product,
    output logic [15:0]        beta_ones,
    output logic [15:0]        beta_mid,
    output logic signed [17:0] operand,
    output logic [17:0]        recip,
    output logic               ready
);

  // First guess 4/3 - 7 alpha / 16, within 2.4% of 1/alpha from 1.3 to 1.8
  localparam logic [18:0] GUESS = 19'h55600;

  logic [6:0]         held_count;
  logic               active;
  logic [3:0]         step;
  logic signed [13:0] diff, jump;
  logic [15:0]        beta [1:15];
  logic [15:0]        beta_total, beta_last;
  logic signed [15:0] deviation;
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
  // The prefix sums are near alpha 2^15 j / 16 and rise with j, so 16 bits
  // hold them for alpha below 2. beta_total keeps the running sum, and no
  // step reads the stored sums back.
  assign beta_last = ((step == 4'd0) ? '0 : beta_total) + 16'(jump);

  // Calibrate without a reset
  // Every register below is written before it is read, and the corrector
  // selects none of them before the solve ends.
  always_ff @(posedge strobe) begin
    if (active) begin
      case (held_count[1:0])
        2'd0:    diff <= 14'(code);
        2'd3: begin
          beta_total <= beta_last;
          if (step != 4'd15) beta[step+1] <= beta_last;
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
  // alpha x and x d on alternate conversions. It adds 2^-20 to round x d, and
  // the shortfall takes it back. x has 18 fraction bits and d 20, clipped to
  // +-1/32, which the guess stays well inside. An alpha outside 1 to 2 leaves
  // x at zero.
  logic [17:0]        guess, next;
  logic signed [35:0] shortfall;
  logic signed [22:0] fine;

  assign guess     = beta_last[15] ? 18'(GUESS - ((19'(beta_last) * 19'd7) >> 1)) : '0;
  assign shortfall = (36'sd1 <<< 33) + (36'sd1 <<< 19) - product;
  assign fine      = 23'(shortfall >>> 13);
  assign next      = recip + 18'(product >>> 20);
  assign operand   = solved[0] ? 18'(beta_total) : 18'(deviation);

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
        if (fine > 23'sd32767) deviation <= 16'sd32767;
        else if (fine < -23'sd32768) deviation <= -16'sd32768;
        else deviation <= 16'(fine);
      end else recip <= next;
      solved <= solved + 3'd1;
      ready  <= solved == 3'd4;
    end
  end

endmodule
