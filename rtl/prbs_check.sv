// PRBS checker

module prbs_check (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        bit_en,
  input  logic        bit_in,
  input  logic        prbs31,
  output logic        locked,
  output logic [31:0] bits_checked,
  output logic [31:0] errors
);

  logic [30:0] history;
  logic [4:0]  fill;
  logic [4:0]  last_fill;
  logic        mode;
  logic        predicted;

  // Predict the next bit
  assign predicted = mode ? history[30] ^ history[27] : history[6] ^ history[5];
  assign last_fill = mode ? 5'd30 : 5'd6;

  // Fill, then compare
  // Once locked, the prediction rather than the received bit is shifted in, so
  // every line error is counted once and not again at the two taps.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      fill         <= '0;
      mode         <= 1'b0;
      locked       <= 1'b0;
      bits_checked <= '0;
      errors       <= '0;
    end else if (prbs31 != mode) begin
      mode   <= prbs31;
      fill   <= '0;
      locked <= 1'b0;
    end else if (bit_en) begin
      if (!locked) begin
        history <= {history[29:0], bit_in};
        fill    <= fill + 5'd1;
        locked  <= (fill == last_fill);
      end else begin
        history <= {history[29:0], predicted};
        if (bits_checked != '1)
          bits_checked <= bits_checked + 32'd1;
        if (bit_in != predicted && errors != '1)
          errors <= errors + 32'd1;
      end
    end
  end

endmodule
