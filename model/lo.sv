// Quadrature LO

`timescale 1ps / 1fs

module lo (
  input  logic clk,
  input  real  freq,
  input  real  phase_error_deg,
  output real  lo_i,
  output real  lo_q
);

  localparam real PI = 3.141592653589793;

  real phase;

  // Q leads I by 90 degrees plus the phase error, as at the channel's switch gates, so that an RF
  // above the LO lands at +f_IF in I+jQ
  always @(posedge clk) begin
    phase = 2.0 * PI * freq * $realtime * 1.0e-12;
    lo_i <= $cos(phase);
    lo_q <= $cos(phase + PI / 2.0 + phase_error_deg * PI / 180.0);
  end

endmodule
