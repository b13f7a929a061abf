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

  int      step_ps;
  realtime step;
  realtime phase;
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
    phase = first_bit_ps + peak_ps;
    next = phase + step * ($floor(($realtime - phase) / step) + 1.0);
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
