// RF source

`timescale 1ps / 1fs

module rf_source (
  input  logic   clk,
  input  real    dt,
  input  real    tone1_freq,
  input  real    tone1_amp,
  input  real    tone2_freq,
  input  real    tone2_amp,
  input  logic   noise_on,
  input  integer seed,
  output real    rf
);

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN = 1.380649e-23;

  // The incident wave carries half the emf noise of the 50 ohm source at 290 K, in voltage.
  wire real density = $sqrt(BOLTZMANN * 290.0 * 50.0);

  real noise, t, sample;

  white_noise thermal_noise (.clk(clk), .dt(dt), .density(density), .on(noise_on), .seed(seed), .out(noise));

  always @(posedge clk) begin
    // sum the tones
    t = $realtime * 1.0e-12;
    sample = 0.0;
    if (tone1_amp != 0.0)
      sample = tone1_amp * $cos(2.0 * PI * tone1_freq * t);
    if (tone2_amp != 0.0)
      sample = sample + tone2_amp * $cos(2.0 * PI * tone2_freq * t);

    // add the source noise
    rf <= sample + noise;
  end

endmodule
