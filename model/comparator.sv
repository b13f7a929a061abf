`timescale 1ps/1fs
// Clocked comparator

module model_comparator (
  input  logic cmp_clk,
  input  logic en,
  input  real  margin_mv,
  input  real  offset_mv,
  input  real  noise_mv,
  output logic cmp_out
);

  // The latch resolves well inside this, so cmp_out moves once per clock.
  localparam realtime DECIDE = 300.0;

  int  seed;
  int  flip_pct;
  bit  chatter;
  real noise;
  real input_mv;

  initial begin
    cmp_out = 1'b0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("cmp_flip_pct=%d", flip_pct))
      flip_pct = 0;
    chatter = $test$plusargs("cmp_chatter=1");
    assert (flip_pct >= 0 && flip_pct <= 100) else $fatal(1, "model_comparator: cmp_flip_pct %0d out of range", flip_pct);
    if (chatter || flip_pct > 0)
      $display("model_comparator: bench case, chatter %0d, flips %0d %%, seed %0d", chatter, flip_pct, seed);
  end

  // Decide after each rising clock edge
  // out = (margin + offset + noise > 0), noise drawn from N(0, noise_mv)
  always @(posedge cmp_clk) begin
    #(DECIDE);
    noise = noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
    input_mv = margin_mv + offset_mv + noise;
    assert (input_mv == input_mv) else $fatal(1, "model_comparator: input is NaN at %t", $realtime);
    if (en !== 1'b1)
      cmp_out = 1'b0;
    else if (chatter)
      cmp_out = !cmp_out;
    else begin
      cmp_out = input_mv > 0.0;
      if (($random(seed) & 32'h7fffffff) % 100 < flip_pct)
        cmp_out = !cmp_out;
    end
  end

endmodule
