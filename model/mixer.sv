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

  wire real pole = 1.0 - $exp(-2.0 * PI * fp * dt);

  real noise, v, m, y;

  white_noise input_noise (.clk(clk), .dt(dt), .density(en), .on(noise_on), .seed(seed), .out(noise));

  always @(posedge clk) begin
    // add the noise referred to the RF input
    v = rf + noise;

    // The factor 2 makes gc the gain from an RF tone to its IF tone.
    m = 2.0 * gc * (v + c3 * v * v * v) * lo;

    // filter by the output pole
    y = y + pole * (m - y);
    out <= y;
  end

endmodule
