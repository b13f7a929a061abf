`timescale 1ps/1fs
// Tail DAC replica sense

module model_tail_dac (
  input  logic       loaded,
  input  logic       en,
  input  logic       cmp_clk,
  input  logic [4:0] dac,
  input  real        margin_target_mv,
  input  real        rep_settle_ns,
  output real        margin_mv
);

  // The reference load is 3.5 kohm at 100 uA. The replica's own drop is the margin plus
  // that drop, so with the replica off the margin is minus the drop, and with iref
  // missing every code reads the drop higher.
  localparam real IREF_DROP_MV = 350.0;

  real start_mv;
  real target_mv;
  real change_time;
  bit  no_reference;

  initial begin
    no_reference = $test$plusargs("no_reference=1");
    if (no_reference)
      $display("model_tail_dac: iref absent (bench case)");
    start_mv = -IREF_DROP_MV;
    target_mv = -IREF_DROP_MV;
    change_time = 0.0;
    margin_mv = -IREF_DROP_MV;
  end

  // Margin at the present time
  // m(t) = m_target + (m_start - m_target) exp(-(t - t_change) / tau_rep)
  function automatic real margin_now();
    real age_ns;
    age_ns = ($realtime - change_time) / 1000.0;
    return target_mv + (start_mv - target_mv) * $exp(-age_ns / rep_settle_ns);
  endfunction

  // Restart the settle on every code change and on en
  always @(margin_target_mv, en, loaded) begin
    if (loaded) begin
      start_mv = margin_now();
      target_mv = (en === 1'b1) ? margin_target_mv : -IREF_DROP_MV;
      if (no_reference)
        target_mv += IREF_DROP_MV;
      change_time = $realtime;
    end
  end

  // Codes must be known while the DAC runs
  always @(dac, en) begin
    if (en === 1'b1)
      assert (!$isunknown(dac)) else $fatal(1, "model_tail_dac: dac code %b unknown with en high at %t", dac, $realtime);
  end

  // Hold the margin for the comparator at its clock edge
  always @(posedge cmp_clk)
    margin_mv = margin_now();

endmodule
