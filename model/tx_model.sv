`timescale 1ps/1fs
// Transmit slice model

module tx_model #(
  parameter int RX_STEP_PS = 0,  // 0 takes the far end once a UI, or every +rx_step_ps=N ps
  parameter bit DC_START = 0     // start from the enabled DC operating point, as ngspice does
) (
  input  logic       en,
  input  logic [4:0] dac,
  input  logic [1:0] trim,
  input  logic [1:0] tap,
  input  logic       cmp_clk,
  input  logic [9:0] data,
  output logic       clk_word,
  output logic       cmp_out,
  output logic       cm_ok,
  output logic       bias_ok,
  output real        rx_diff,
  output real        rx_common
);

  logic loaded;
  logic serial;
  logic previous;
  int   sample;
  real  first_bit_ps;
  real  peak_ps;
  real  vdd_v;
  real  margin_target_mv;
  real  margin_mv;
  real  rep_settle_ns;
  real  cmp_offset_mv;
  real  cmp_noise_mv;
  real  bias_ok_ns;
  real  vod_mv;
  real  vcm_mv;
  real  cm_settle_ns;
  real  cm_window_low_mv;
  real  cm_window_high_mv;
  real  i_gm1_ua;
  real  i_gm2_ua;
  real  gm1_share_pct;
  real  gm2_lag_ps;
  real  edge_ps;
  real  c_out_ff;
  real  tap_main_ratio;
  real  tap_ratio;
  real  tap_edge_ps;
  real  tap_delay_ps;
  real  tap_fraction;
  int   dc_code;
  real  drive;
  real  tap_drive;
  real  ramp_ps;
  real  tap_ramp_ps;
  real  current_ma;
  real  tap_ma;
  real  gm1_fraction;
  real  channel_dc_v_per_ma;
  real  far_diff_v;
  real  far_common_v;

  assign tap_fraction = (tap_main_ratio > 0.0) ? tap_ratio / tap_main_ratio : 0.0;

  model_params params (
    .dac (dac), .trim (trim), .tap (tap), .loaded (loaded),
    .vdd_v (vdd_v), .margin_mv (margin_target_mv), .rep_settle_ns (rep_settle_ns),
    .cmp_offset_mv (cmp_offset_mv), .cmp_noise_mv (cmp_noise_mv), .bias_ok_ns (bias_ok_ns),
    .vod_mv (vod_mv), .vcm_mv (vcm_mv), .cm_settle_ns (cm_settle_ns),
    .cm_window_low_mv (cm_window_low_mv), .cm_window_high_mv (cm_window_high_mv),
    .i_gm1_ua (i_gm1_ua), .i_gm2_ua (i_gm2_ua), .gm1_share_pct (gm1_share_pct),
    .gm2_lag_ps (gm2_lag_ps), .edge_ps (edge_ps), .c_out_ff (c_out_ff),
    .tap_main_ratio (tap_main_ratio), .tap_ratio (tap_ratio), .tap_edge_ps (tap_edge_ps),
    .tap_delay_ps (tap_delay_ps), .dc_code (dc_code)
  );

  model_bias_monitor #(.DC_START (DC_START)) bias (
    .loaded (loaded), .en (en), .bias_ok_ns (bias_ok_ns), .bias_ok (bias_ok)
  );

  model_tail_dac tail (
    .loaded (loaded), .en (en), .cmp_clk (cmp_clk), .dac (dac),
    .margin_target_mv (margin_target_mv), .rep_settle_ns (rep_settle_ns), .margin_mv (margin_mv)
  );

  model_comparator compare (
    .cmp_clk (cmp_clk), .en (en), .margin_mv (margin_mv), .offset_mv (cmp_offset_mv),
    .noise_mv (cmp_noise_mv), .cmp_out (cmp_out)
  );

  model_serialiser serialise (
    .en (en), .data (data), .clk_word (clk_word), .serial (serial), .previous (previous),
    .first_bit_ps (first_bit_ps)
  );

  model_predriver predrive (
    .en (en), .bias_ok (bias_ok), .serial (serial), .previous (previous), .edge_ps (edge_ps),
    .tap_edge_ps (tap_edge_ps), .drive (drive), .tap_drive (tap_drive), .ramp_ps (ramp_ps),
    .tap_ramp_ps (tap_ramp_ps)
  );

  model_output_stage stage (
    .loaded (loaded), .en (en), .trim (trim), .tap (tap), .drive (drive), .tap_drive (tap_drive),
    .vod_mv (vod_mv), .i_gm1_ua (i_gm1_ua), .i_gm2_ua (i_gm2_ua), .tap_main_ratio (tap_main_ratio),
    .tap_ratio (tap_ratio), .channel_dc_v_per_ma (channel_dc_v_per_ma), .current_ma (current_ma),
    .tap_ma (tap_ma), .gm1_fraction (gm1_fraction)
  );

  model_cmfb #(.DC_START (DC_START)) cmfb (
    .loaded (loaded), .en (en), .bias_ok (bias_ok), .cmp_clk (cmp_clk), .sample (sample),
    .vod_mv (vod_mv), .vcm_mv (vcm_mv), .cm_settle_ns (cm_settle_ns),
    .cm_window_low_mv (cm_window_low_mv), .cm_window_high_mv (cm_window_high_mv),
    .common_v (far_common_v), .cm_ok (cm_ok)
  );

  model_channel #(.DC_START (DC_START)) channel (
    .loaded (loaded), .sample (sample), .current_ma (current_ma), .ramp_ps (ramp_ps),
    .gm1_fraction (gm1_fraction), .gm2_lag_ps (gm2_lag_ps), .tap_ma (tap_ma), .tap_ramp_ps (tap_ramp_ps),
    .tap_delay_ps (tap_delay_ps), .tap_fraction (tap_fraction), .dc_v_per_ma (channel_dc_v_per_ma), .peak_ps (peak_ps), .diff_v (far_diff_v)
  );

  model_receiver #(.STEP_PS (RX_STEP_PS)) receive (
    .first_bit_ps (first_bit_ps), .peak_ps (peak_ps), .diff_v (far_diff_v), .common_v (far_common_v), .sample (sample),
    .rx_diff (rx_diff), .rx_common (rx_common)
  );

endmodule
