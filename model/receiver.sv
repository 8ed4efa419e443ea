// Receive chain

`timescale 1ps / 1fs

module receiver (
  input  logic   clk,
  input  real    dt,
  input  real    rf,
  input  real    lna_a1,
  input  real    lna_a3,
  input  real    lna_f0,
  input  real    lna_q,
  input  real    lna_en,
  input  real    mix_gc,
  input  real    mix_c3,
  input  real    mix_fp,
  input  real    mix_en,
  input  real    if_a0,
  input  real    if_fp,
  input  real    lo_freq,
  input  real    lo_phase_error_deg,
  input  logic   noise_lna,
  input  logic   noise_mixer,
  input  integer seed,
  output real    if_i,
  output real    if_q
);

  real lna_out, lo_i, lo_q, mix_i, mix_q;

  // Every noise source draws from its own seed, so switching one on leaves the others' sequences alone.
  wire signed [31:0] seed_lna = 16 * seed + 1;
  wire signed [31:0] seed_mix_i = 16 * seed + 2;
  wire signed [31:0] seed_mix_q = 16 * seed + 3;

  lna lna (
    .clk(clk), .dt(dt), .rf(rf),
    .a1(lna_a1), .a3(lna_a3), .f0(lna_f0), .q(lna_q), .en(lna_en),
    .noise_on(noise_lna), .seed(seed_lna), .out(lna_out)
  );

  lo lo (.clk(clk), .freq(lo_freq), .phase_error_deg(lo_phase_error_deg), .lo_i(lo_i), .lo_q(lo_q));

  // I and Q paths
  mixer mixer_i (
    .clk(clk), .dt(dt), .rf(lna_out), .lo(lo_i),
    .gc(mix_gc), .c3(mix_c3), .fp(mix_fp), .en(mix_en),
    .noise_on(noise_mixer), .seed(seed_mix_i), .out(mix_i)
  );

  mixer mixer_q (
    .clk(clk), .dt(dt), .rf(lna_out), .lo(lo_q),
    .gc(mix_gc), .c3(mix_c3), .fp(mix_fp), .en(mix_en),
    .noise_on(noise_mixer), .seed(seed_mix_q), .out(mix_q)
  );

  ifamp ifamp_i (.clk(clk), .dt(dt), .in(mix_i), .a0(if_a0), .fp(if_fp), .out(if_i));
  ifamp ifamp_q (.clk(clk), .dt(dt), .in(mix_q), .a0(if_a0), .fp(if_fp), .out(if_q));

endmodule
