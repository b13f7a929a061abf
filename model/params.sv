`timescale 1ps/1fs
// Model parameters from block runs

module model_params (
  input  logic [4:0] dac,
  input  logic [1:0] trim,
  input  logic [1:0] tap,
  output logic       loaded,
  output real        vdd_v,
  output real        margin_mv,
  output real        rep_settle_ns,
  output real        cmp_offset_mv,
  output real        cmp_noise_mv,
  output real        bias_ok_ns,
  output real        vod_mv,
  output real        vcm_mv,
  output real        cm_settle_ns,
  output real        cm_window_low_mv,
  output real        cm_window_high_mv,
  output real        i_gm1_ua,
  output real        i_gm2_ua,
  output real        gm1_share_pct,
  output real        gm2_lag_ps,
  output real        edge_ps,
  output real        c_out_ff,
  output real        tap_main_ratio,
  output real        tap_ratio,
  output real        tap_edge_ps,
  output real        tap_delay_ps,
  output int         dc_code
);

  localparam int SCALARS = 15;

  real margin_table [0:31];
  real vod_table    [0:31];
  real lag_table    [0:3];
  bit  margin_seen  [0:31];
  bit  vod_seen     [0:31];
  bit  lag_seen     [0:3];

  // tap terms for weights 1 to 3; weight 0 is the stage without its tap
  real tap_table    [0:3][1:3];
  bit  tap_seen     [0:3][1:3];
  bit  scalar_seen  [0:SCALARS-1];

  string file_name;
  string line;
  string key;
  string extra;
  real   value;
  real   override;
  int    file;
  int    fields;
  int    index;
  int    line_number;
  int    scalar;

  initial loaded = 1'b0;

  // Return the position of a scalar key, or -1
  // Icarus can't case on a string, so the keys are compared one by one.
  function automatic int scalar_index(string name);
    if (name == "vdd_v") return 0;
    if (name == "rep_settle_ns") return 1;
    if (name == "cmp_offset_mv") return 2;
    if (name == "cmp_noise_mv") return 3;
    if (name == "bias_ok_ns") return 4;
    if (name == "vcm_mv") return 5;
    if (name == "cm_settle_ns") return 6;
    if (name == "cm_window_low_mv") return 7;
    if (name == "cm_window_high_mv") return 8;
    if (name == "i_gm1_ua") return 9;
    if (name == "i_gm2_ua") return 10;
    if (name == "gm1_share_pct") return 11;
    if (name == "edge_ps") return 12;
    if (name == "c_out_ff") return 13;
    if (name == "dc_code") return 14;
    return -1;
  endfunction

  // Return which tap term a key holds (0 main ratio, 1 tap ratio, 2 edge, 3 delay), or -1
  function automatic int tap_term(string name);
    string stem;
    if (name.len() < 4 || name.substr(name.len() - 3, name.len() - 2) != "_w")
      return -1;
    if (tap_weight(name) < 1)
      return -1;
    stem = name.substr(0, name.len() - 4);
    for (int term = 0; term < 4; term++)
      if (stem == tap_key(term))
        return term;
    return -1;
  endfunction

  function automatic string tap_key(int term);
    case (term)
      0: return "tap_main_ratio";
      1: return "tap_ratio";
      2: return "tap_edge_ps";
      default: return "tap_delay_ps";
    endcase
  endfunction

  // Return the weight that ends a tap key, or -1
  function automatic int tap_weight(string name);
    byte digit;
    digit = name[name.len() - 1];
    if (digit >= 8'h31 && digit <= 8'h33)
      return digit - 8'h30;
    return -1;
  endfunction

  // Drop a comment and the line end
  function automatic string strip(string text);
    for (int position = 0; position < text.len(); position++)
      if (text[position] == 8'h23 || text[position] == 8'h0a || text[position] == 8'h0d)
        return text.substr(0, position - 1);
    return text;
  endfunction

  task automatic store(string name, real number);
    int code;
    string tail;
    scalar = scalar_index(name);
    if (scalar >= 0) begin
      scalar_seen[scalar] = 1'b1;
      case (scalar)
        0:  vdd_v             = number;
        1:  rep_settle_ns     = number;
        2:  cmp_offset_mv     = number;
        3:  cmp_noise_mv      = number;
        4:  bias_ok_ns        = number;
        5:  vcm_mv            = number;
        6:  cm_settle_ns      = number;
        7:  cm_window_low_mv  = number;
        8:  cm_window_high_mv = number;
        9:  i_gm1_ua          = number;
        10: i_gm2_ua          = number;
        11: gm1_share_pct     = number;
        12: edge_ps           = number;
        13: c_out_ff          = number;
        14: dc_code           = int'(number);
      endcase
    end else if ($sscanf(name, "margin_mv_c%d%s", code, tail) == 1 && code >= 0 && code < 32) begin
      margin_table[code] = number;
      margin_seen[code] = 1'b1;
    end else if ($sscanf(name, "vod_mv_c%d%s", code, tail) == 1 && code >= 0 && code < 32) begin
      vod_table[code] = number;
      vod_seen[code] = 1'b1;
    end else if ($sscanf(name, "gm2_lag_ps_t%d%s", code, tail) == 1 && code >= 0 && code < 4) begin
      lag_table[code] = number;
      lag_seen[code] = 1'b1;
    end else if (tap_term(name) >= 0) begin
      tap_table[tap_term(name)][tap_weight(name)] = number;
      tap_seen[tap_term(name)][tap_weight(name)] = 1'b1;
    end else begin
      $fatal(1, "model_params: %s line %0d: unknown key %s", file_name, line_number, name);
    end
  endtask

  // Read the file
  initial begin
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "model_params: no +params=FILE");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "model_params: can't open %s", file_name);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      line = strip(line);
      fields = $sscanf(line, "%s %f %s", key, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "model_params: %s line %0d is not a key and a number: %s", file_name, line_number, line);
      store(key, value);
    end
    $fclose(file);

    // Check that every key came
    for (index = 0; index < SCALARS; index++)
      assert (scalar_seen[index]) else $fatal(1, "model_params: %s lacks scalar key %0d", file_name, index);
    for (index = 0; index < 32; index++) begin
      assert (margin_seen[index]) else $fatal(1, "model_params: %s lacks margin_mv_c%0d", file_name, index);
      assert (vod_seen[index]) else $fatal(1, "model_params: %s lacks vod_mv_c%0d", file_name, index);
    end
    for (index = 0; index < 4; index++)
      assert (lag_seen[index]) else $fatal(1, "model_params: %s lacks gm2_lag_ps_t%0d", file_name, index);
    for (int term = 0; term < 4; term++)
      for (int weight = 1; weight <= 3; weight++)
        assert (tap_seen[term][weight])
          else $fatal(1, "model_params: %s lacks %s_w%0d", file_name, tap_key(term), weight);

    // Bench override of the comparator offset
    if ($value$plusargs("cmp_offset_mv=%f", override)) begin
      $display("model_params: comparator offset %g mV (bench override of %g mV)", override, cmp_offset_mv);
      cmp_offset_mv = override;
    end

    // Check the ranges
    assert (vdd_v > 1.5 && vdd_v < 2.1) else $fatal(1, "model_params: vdd_v %g out of range", vdd_v);
    assert (dc_code >= 0 && dc_code < 32) else $fatal(1, "model_params: dc_code %0d out of range", dc_code);
    assert (i_gm1_ua > 0.0 && i_gm2_ua >= 0.0) else $fatal(1, "model_params: Gm1 and Gm2 currents must be positive");
    assert (edge_ps > 0.0 && c_out_ff > 0.0) else $fatal(1, "model_params: edge_ps and c_out_ff must be positive");
    assert (rep_settle_ns > 0.0 && cm_settle_ns > 0.0 && bias_ok_ns >= 0.0)
      else $fatal(1, "model_params: settling times must be positive");
    assert (cmp_noise_mv >= 0.0) else $fatal(1, "model_params: cmp_noise_mv must not be negative");
    assert (cm_window_low_mv < 0.0 && cm_window_high_mv > 0.0)
      else $fatal(1, "model_params: the cm window must straddle vref_cm");
    for (index = 0; index < 32; index++)
      assert (vod_table[index] > 0.0) else $fatal(1, "model_params: vod_mv_c%0d must be positive", index);
    for (index = 0; index < 4; index++)
      assert (lag_table[index] > 0.0) else $fatal(1, "model_params: gm2_lag_ps_t%0d must be positive", index);
    for (int weight = 1; weight <= 3; weight++) begin
      assert (tap_table[0][weight] > 1.0 && tap_table[0][weight] < 2.0)
        else $fatal(1, "model_params: tap_main_ratio_w%0d %g out of range", weight, tap_table[0][weight]);
      assert (tap_table[1][weight] > 0.0 && tap_table[1][weight] < tap_table[0][weight] - 0.5)
        else $fatal(1, "model_params: tap_ratio_w%0d %g out of range", weight, tap_table[1][weight]);
      assert (tap_table[2][weight] > 0.0) else $fatal(1, "model_params: tap_edge_ps_w%0d must be positive", weight);
      assert ($abs(tap_table[3][weight]) < 400.0)
        else $fatal(1, "model_params: tap_delay_ps_w%0d %g is over a UI", weight, tap_table[3][weight]);
    end

    $display("model_params: %s, dc_code %0d, VOD %g mV at it, edge %g ps, Gm2 lag %g ps at trim 0",
             file_name, dc_code, vod_table[dc_code], edge_ps, lag_table[0]);
    loaded = 1'b1;
  end

  // Values at the present code, trim and weight
  always @(dac, trim, tap, loaded) begin
    // An unknown code reads as code 0, an unknown trim as trim 0 and an unknown weight as 0 until
    // the logic drives them, and the blocks stop the run if any is unknown while en is high.
    if (loaded) begin
      margin_mv  = margin_table[$isunknown(dac) ? 5'd0 : dac];
      vod_mv     = vod_table[$isunknown(dac) ? 5'd0 : dac];
      gm2_lag_ps = lag_table[$isunknown(trim) ? 2'd0 : trim];
      if ($isunknown(tap) || tap == 2'd0) begin
        tap_main_ratio = 1.0;
        tap_ratio      = 0.0;
        tap_edge_ps    = tap_table[2][1];
        tap_delay_ps   = tap_table[3][1];
      end else begin
        tap_main_ratio = tap_table[0][tap];
        tap_ratio      = tap_table[1][tap];
        tap_edge_ps    = tap_table[2][tap];
        tap_delay_ps   = tap_table[3][tap];
      end
    end
  end

endmodule
