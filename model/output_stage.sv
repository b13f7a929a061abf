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
  input  real        gm2_rt,
  input  real        tau_d_ps,
  input  real        channel_dc_v_per_ma,
  output real        current_ma,
  output real        gm1_fraction,
  output real        tau_pole_ps
);

  // Gm1 share of the delivered current
  assign gm1_fraction = i_gm1_ua / (i_gm1_ua + i_gm2_ua);

  // Gm2 pole: its gate follows the output through R_D C_D while Gm2 R_T feeds back,
  // so the delayed current settles with tau_D / (1 - Gm2 R_T) (A Slew Controlled LVDS Output
  // Driver Circuit in 0.18 um CMOS Technology, Section III-A, equations 6 and 7)
  assign tau_pole_ps = tau_d_ps / (1.0 - gm2_rt);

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
  always @(gm2_rt, loaded)
    if (loaded)
      assert (gm2_rt > 0.0 && gm2_rt < 1.0) else $fatal(1, "model_output_stage: Gm2 R_T = %g, must be below 1", gm2_rt);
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
