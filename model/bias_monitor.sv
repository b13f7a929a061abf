`timescale 1ps/1fs
// Bias monitor

module model_bias_monitor #(
  parameter bit DC_START = 0
) (
  input  logic loaded,
  input  logic en,
  input  real  bias_ok_ns,
  output logic bias_ok
);

  int generation;
  int due;

  initial begin
    bias_ok = 1'b0;
    generation = 0;
    due = 0;
  end

  // Rise bias_ok_ns after en, fall with it
  // Each rise of en schedules its own number, so a pulse on en never raises bias_ok early.
  always @(en) begin
    generation++;
    if (en === 1'b1 && DC_START && $realtime == 0)
      bias_ok = 1'b1;
    else if (en === 1'b1)
      due <= #(bias_ok_ns * 1000.0) generation;
    else
      bias_ok = 1'b0;
  end

  always @(due)
    if (due == generation && en === 1'b1)
      bias_ok = 1'b1;


endmodule
