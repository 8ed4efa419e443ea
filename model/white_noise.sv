// White noise

`timescale 1ps / 1fs

module white_noise (
  input  logic   clk,
  input  real    dt,
  input  real    density,
  input  logic   on,
  input  integer seed,
  output real    out
);

  // $dist_normal returns whole numbers, so draw in millionths of sigma
  localparam integer PER_SIGMA = 1000000;

  // one-sided density in V/sqrt(Hz), sampled at dt
  wire real sigma = density * $sqrt(0.5 / dt);

  integer state;
  logic started = 1'b0;

  always @(posedge clk) begin
    // Take the seed at the first sample, once the testbench has read it.
    if (!started) begin
      state = seed;
      started = 1'b1;
    end

    out <= on ? sigma * $dist_normal(state, 0, PER_SIGMA) / PER_SIGMA : 0.0;
  end

endmodule
