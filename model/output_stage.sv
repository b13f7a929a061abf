`timescale 1ps/1fs
// Output stage

module model_output_stage (
  input  logic       loaded,
  input  logic       en,
  input  logic [1:0] trim,
  input  real        drive,
  input  real        vod_mv,
  input  real        i_gm1_ua,
  input  real        i_gm2_ua,
  input  real        channel_dc_v_per_ma,
  output real        current_ma,
  output real        gm1_fraction
);

  // Gm1 share of the delivered current
  // Gm2 delivers the rest along the same ramp, gm2_lag_ps later, because its gates follow the
  // opposite output through R_D C_D and it switches once that output has crossed. The channel's
  // shape table applies the lag.
  assign gm1_fraction = i_gm1_ua / (i_gm1_ua + i_gm2_ua);

  // Held current, scaled so that the far end settles at the code's VOD
  always @(drive, vod_mv, channel_dc_v_per_ma, loaded) begin
    if (loaded && channel_dc_v_per_ma > 0.0)
      current_ma = drive * (vod_mv / 1000.0) / channel_dc_v_per_ma;
    else
      current_ma = 0.0;
  end

  // Checks
  always @(trim, en)
    if (en === 1'b1)
      assert (!$isunknown(trim)) else $fatal(1, "model_output_stage: trim %b unknown with en high at %t", trim, $realtime);
  // The pre-driver follows en within the same time step, so look 1 ps later.
  always @(current_ma, en) begin
    #1;
    assert (en === 1'b1 || current_ma == 0.0)
      else $fatal(1, "model_output_stage: %g mA of swing with en low at %t", current_ma, $realtime);
  end
  always @(current_ma)
    assert (current_ma == current_ma && current_ma < 1.0e3 && current_ma > -1.0e3)
      else $fatal(1, "model_output_stage: current is not a number at %t", $realtime);

endmodule
