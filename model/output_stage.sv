`timescale 1ps/1fs
// Output stage

module model_output_stage (
  input  logic       loaded,
  input  logic       en,
  input  logic [1:0] trim,
  input  logic [1:0] tap,
  input  real        drive,
  input  real        tap_drive,
  input  real        vod_mv,
  input  real        i_gm1_ua,
  input  real        i_gm2_ua,
  input  real        tap_main_ratio,
  input  real        tap_ratio,
  input  real        channel_dc_v_per_ma,
  output real        current_ma,
  output real        tap_ma,
  output real        gm1_fraction
);

  real held_ma;

  // Gm1 share of the delivered current
  // Gm2 delivers the rest along the same ramp, gm2_lag_ps later, because its gates follow the
  // opposite output through R_D C_D and it switches once that output has crossed. The channel's
  // shape table applies the lag.
  assign gm1_fraction = i_gm1_ua / (i_gm1_ua + i_gm2_ua);

  // Held current, scaled so that the far end settles at the code's VOD with the tap off
  always @(vod_mv, channel_dc_v_per_ma, loaded) begin
    if (loaded && channel_dc_v_per_ma > 0.0)
      held_ma = (vod_mv / 1000.0) / channel_dc_v_per_ma;
    else
      held_ma = 0.0;
  end

  // Main pairs on the present bit, the tap against the bit before
  // The tap's added main units carry the main ratio, and the tap steers the other way, so with
  // data held the two nearly cancel and the far end stays near the code's VOD at every weight.
  always @(drive, held_ma, tap_main_ratio)
    current_ma = drive * held_ma * tap_main_ratio;
  always @(tap_drive, held_ma, tap_ratio)
    tap_ma = -tap_drive * held_ma * tap_ratio;

  // Checks
  always @(trim, tap, en)
    if (en === 1'b1) begin
      assert (!$isunknown(trim)) else $fatal(1, "model_output_stage: trim %b unknown with en high at %t", trim, $realtime);
      assert (!$isunknown(tap)) else $fatal(1, "model_output_stage: tap %b unknown with en high at %t", tap, $realtime);
    end
  // The pre-driver follows en within the same time step, so look 1 ps later.
  always @(current_ma, tap_ma, en) begin
    #1;
    assert (en === 1'b1 || (current_ma == 0.0 && tap_ma == 0.0))
      else $fatal(1, "model_output_stage: %g mA of swing and %g mA of tap with en low at %t", current_ma, tap_ma, $realtime);
  end
  always @(current_ma, tap_ma)
    assert (current_ma == current_ma && current_ma < 1.0e3 && current_ma > -1.0e3
            && tap_ma == tap_ma && tap_ma < 1.0e3 && tap_ma > -1.0e3)
      else $fatal(1, "model_output_stage: current is not a number at %t", $realtime);

endmodule
