`timescale 1ps/1fs
// Common-mode feedback and cm_ok

module model_cmfb #(
  parameter bit DC_START = 0
) (
  input  logic loaded,
  input  logic en,
  input  logic bias_ok,
  input  logic cmp_clk,
  input  int   sample,
  input  real  vod_mv,
  input  real  vcm_mv,
  input  real  cm_settle_ns,
  input  real  cm_window_low_mv,
  input  real  cm_window_high_mv,
  output real  common_v,
  output logic cm_ok
);

  // vref_cm as the bench gives it
  localparam real VREF_CM_V = 0.9;

  real     start_v;
  real     target_v;
  realtime change_time;
  realtime hold_until;
  real     late_ns;
  real     held_vod_mv;
  bit      running;
  realtime update_time;

  initial begin
    cm_ok = 1'b0;
    common_v = 0.0;
    start_v = 0.0;
    target_v = 0.0;
    change_time = 0.0;
    hold_until = 0.0;
    held_vod_mv = 0.0;
    running = 1'b0;
    update_time = 0.0;
    if (!$value$plusargs("cm_late_ns=%f", late_ns))
      late_ns = 0.0;
    if (late_ns > 0.0)
      $display("model_cmfb: common mode reaches its window %g ns after each code change (bench case)", late_ns);
  end

  // Common mode at the present time
  // v(t) = v_target + (v_start - v_target) exp(-(t - t_change) / tau_cm), held outside the
  // window until hold_until in the late bench case
  function automatic real common_now();
    if ($realtime < hold_until)
      return VREF_CM_V + 2.0 * cm_window_high_mv / 1000.0;
    return target_v + (start_v - target_v) * $exp(-($realtime - change_time) / (cm_settle_ns * 1000.0));
  endfunction

  // Restart the settle when the stage starts or stops
  always @(en, bias_ok, loaded) begin
    if (loaded && running != (en === 1'b1 && bias_ok === 1'b1)) begin
      running = (en === 1'b1 && bias_ok === 1'b1);
      start_v = common_now();
      target_v = running ? vcm_mv / 1000.0 : 0.0;
      change_time = $realtime;
      held_vod_mv = vod_mv;
      if (running && DC_START && $realtime == 0)
        start_v = target_v;
      if (running && late_ns > 0.0) begin
        hold_until = $realtime + late_ns * 1000.0;
        start_v = common_now();
        change_time = hold_until;
      end
    end
  end

  // A code change moves both tails at once, and the loop trims the PMOS side back.
  // The settle starts from half the change of swing, as if the controlled tail lagged it all.
  always @(vod_mv) begin
    if (running) begin
      start_v = common_now() + 0.5 * (vod_mv - held_vod_mv) / 1000.0;
      change_time = $realtime;
      if (late_ns > 0.0) begin
        hold_until = $realtime + late_ns * 1000.0;
        start_v = VREF_CM_V + 2.0 * cm_window_high_mv / 1000.0;
        change_time = hold_until;
      end
    end
    held_vod_mv = vod_mv;
  end

  // Window flag, sampled on the rising comparator clock as the latch pair does
  always @(posedge cmp_clk) begin
    real error_mv;
    error_mv = (common_now() - VREF_CM_V) * 1000.0;
    cm_ok = (error_mv > cm_window_low_mv && error_mv < cm_window_high_mv);
  end

  // Follow the far-end samples, at most every 100 ps because the common mode moves slowly
  always @(sample)
    if ($realtime >= update_time) begin
      common_v = common_now();
      assert (common_v == common_v) else $fatal(1, "model_cmfb: common mode is not a number at %t", $realtime);
      update_time = $realtime + 100.0;
    end

endmodule
