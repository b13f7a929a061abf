`timescale 1ps/1fs
// Pre-driver

module model_predriver (
  input  logic en,
  input  logic bias_ok,
  input  logic serial,
  input  logic previous,
  input  real  edge_ps,
  input  real  tap_edge_ps,
  output real  drive,
  output real  tap_drive,
  output real  ramp_ps,
  output real  tap_ramp_ps
);

  // Drive the Gm1 gates with a linear ramp, whose 10-90 % time is edge_ps
  assign ramp_ps = edge_ps / 0.8;
  assign tap_ramp_ps = tap_edge_ps / 0.8;

  // Gm1 steers +1 or -1 of its current once the bias runs
  always @(serial, en, bias_ok)
    drive = (en === 1'b1 && bias_ok === 1'b1) ? (serial ? 1.0 : -1.0) : 0.0;

  // Tap pre-driver follows the bit before
  always @(previous, en, bias_ok)
    tap_drive = (en === 1'b1 && bias_ok === 1'b1) ? (previous ? 1.0 : -1.0) : 0.0;

endmodule
