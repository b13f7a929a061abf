`timescale 1ps/1fs
// Far-end receiver sampling

module model_receiver #(
  parameter int STEP_PS = 0
) (
  input  real  first_bit_ps,
  input  real  peak_ps,
  input  real  diff_v,
  input  real  common_v,
  output int   sample,
  output real  rx_diff,
  output real  rx_common
);

  // By default the far end is taken once a UI, at the peak of the pulse response after each
  // bit's launch, and held, so that any sampling point inside the UI reads that bit.
  // A step from the parameter or from +rx_step_ps=N takes it every N ps instead, for waveforms.
  localparam realtime UI = 400.0;
  localparam realtime WAVE_GRID = 2.0;

  int      step_ps;
  realtime step;
  realtime phase;
  realtime origin;
  realtime next;

  initial begin
    sample = 0;
    rx_diff = 0.0;
    rx_common = 0.0;
    step_ps = STEP_PS;
    if (step_ps == 0 && !$value$plusargs("rx_step_ps=%d", step_ps))
      step_ps = UI;
    assert (step_ps >= 1 && step_ps <= UI) else $fatal(1, "model_receiver: rx_step_ps %0d out of range", step_ps);
    step = step_ps;
    wait (peak_ps > 0.0);

    // Sample on the grid through the first bit's peak
    // A waveform starts on the 2 ps grid through the peak whatever its step, so a 4 ps
    // waveform takes every other instant of a 2 ps one and the eye reads the same samples.
    phase = first_bit_ps + peak_ps;
    origin = (step < UI) ? WAVE_GRID : step;
    next = phase + origin * ($floor(($realtime - phase) / origin) + 1.0);
    forever begin
      #(next - $realtime);
      sample++;
      next += step;
    end
  end

  // Hand the far end out once the channel has taken the sample
  always @(diff_v)
    rx_diff = diff_v;
  always @(common_v) begin
    assert (common_v > -0.5 && common_v < 2.5)
      else $fatal(1, "model_receiver: far-end common mode %g V at %t", common_v, $realtime);
    rx_common = common_v;
  end

endmodule
