// IF amplifier

`timescale 1ps / 1fs

module ifamp (
  input  logic clk,
  input  real  dt,
  input  real  in,
  input  real  a0,
  input  real  fp,
  output real  out
);

  localparam real PI = 3.141592653589793;

  wire real pole = 1.0 - $exp(-2.0 * PI * fp * dt);

  real y;

  // gain into the 10 kohm and 1 pF load, one pole
  always @(posedge clk) begin
    y = y + pole * (a0 * in - y);
    out <= y;
  end

endmodule
