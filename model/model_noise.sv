// Seeded Gaussian noise source

module model_noise (
    input  logic           draw,
    input  logic [63:0]    seed,
    input  real            rms,
    output real            value
);

  localparam real TWO_PI = 6.283185307179586;

  logic [63:0] state;
  logic        started = 1'b0;

  // Expand the seed with splitmix64
  // xorshift needs a state that is not zero, and nearby seeds would otherwise
  // start on nearby sequences.
  function automatic logic [63:0] splitmix(input logic [63:0] x);
    logic [63:0] z;
    z = x + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // Step xorshift64* and return a uniform number in (0, 1]
  function automatic real uniform();
    logic [63:0] word;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    word = state * 64'h2545F4914F6CDD1D;
    return (real'(word >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw one sample by Box-Muller
  always @(posedge draw) begin : sample
    real first, second;
    if (!started) begin
      state = splitmix(seed);
      if (state == 64'd0) state = 64'd1;
      started = 1'b1;
    end
    first = uniform();
    second = uniform();
    value = rms * $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  end

  initial value = 0.0;

endmodule
