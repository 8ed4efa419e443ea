// Mixer

`timescale 1ps / 1fs

module mixer (
  input  logic   clk,
  input  real    dt,
  input  real    rf,
  input  real    lo,
  input  real    gc,
  input  real    c3,
  input  real    fp,
  input  real    en,
  input  logic   noise_on,
  input  integer seed,
  output real    out
);

  localparam real PI = 3.141592653589793;
  // $dist_normal returns whole numbers, so draw in millionths of sigma
  localparam integer PER_SIGMA = 1000000;

  wire real pole = 1.0 - $exp(-2.0 * PI * fp * dt);
  wire real sigma = en * $sqrt(0.5 / dt);

  integer state;
  logic started = 1'b0;
  real v, m, y, noise;

  always @(posedge clk) begin
    // Take the seed at the first sample, once the testbench has read it.
    if (!started) begin
      state = seed;
      started = 1'b1;
    end

    // add the noise referred to the RF input
    noise = 0.0;
    if (noise_on)
      noise = sigma * $dist_normal(state, 0, PER_SIGMA) / PER_SIGMA;
    v = rf + noise;

    // The factor 2 makes gc the gain from an RF tone to its IF tone.
    m = 2.0 * gc * (v + c3 * v * v * v) * lo;

    // filter by the output pole
    y = y + pole * (m - y);
    out <= y;
  end

endmodule
