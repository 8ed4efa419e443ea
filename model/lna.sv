// LNA

`timescale 1ps / 1fs

module lna (
  input  logic   clk,
  input  real    dt,
  input  real    rf,
  input  real    a1,
  input  real    a3,
  input  real    f0,
  input  real    q,
  input  real    en,
  input  logic   noise_on,
  input  integer seed,
  output real    out
);

  localparam real PI = 3.141592653589793;

  // Load resonance as a bandpass biquad, bilinear transform prewarped at f0 so that the gain
  // there is exactly 1 and the phase 0.
  wire real omega = 2.0 * PI * f0 * dt;
  wire real alpha = $sin(omega) / (2.0 * q);
  wire real b0 = alpha / (1.0 + alpha);
  wire real d1 = -2.0 * $cos(omega) / (1.0 + alpha);
  wire real d2 = (1.0 - alpha) / (1.0 + alpha);

  real noise, u, w, w1, w2, y, y1, y2;

  white_noise input_noise (.clk(clk), .dt(dt), .density(en), .on(noise_on), .seed(seed), .out(noise));

  always @(posedge clk) begin
    // add the input-referred noise
    u = rf + noise;

    // apply the gain and cubic term
    w = a1 * u + a3 * u * u * u;

    // filter by the load resonance
    y = b0 * (w - w2) - d1 * y1 - d2 * y2;
    w2 = w1;
    w1 = w;
    y2 = y1;
    y1 = y;

    out <= y;
  end

endmodule
