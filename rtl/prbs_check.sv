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
  logic        checking;
  logic        bit_step;
  logic        error_step;
  logic [63:0] counts;
  logic [7:0]  full;
  logic [7:0]  carry;

  // Predict the next bit
  assign predicted = mode ? history[30] ^ history[27] : history[6] ^ history[5];
  assign last_fill = mode ? 5'd30 : 5'd6;
  assign checking  = (prbs31 == mode) && bit_en && locked;

  // Fill, then compare
  // Once locked, the prediction rather than the received bit is shifted in, so
  // every line error is counted once and not again at the two taps.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      fill    <= '0;
      mode    <= 1'b0;
      locked  <= 1'b0;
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
      end
    end
  end

  // Carry between the bytes of a count
  // A byte steps when every byte below it is full, which registered all-ones
  // flags tell without a 32-bit carry chain. A full count stays at all ones.
  function automatic logic [3:0] byte_carry(input logic step, input logic [3:0] full_bytes);
    return {4{step && !(&full_bytes)}} & {&full_bytes[2:0], &full_bytes[1:0], full_bytes[0], 1'b1};
  endfunction

  assign carry[3:0] = byte_carry(bit_step, full[3:0]);
  assign carry[7:4] = byte_carry(error_step, full[7:4]);

  // Count bits and errors in bytes
  // The steps are registered, so both counts move a cycle after the bit.
  // Bytes 0 to 3 hold the bits checked and 4 to 7 the errors, and full[i] is
  // exactly byte i == 8'hff.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      bit_step   <= 1'b0;
      error_step <= 1'b0;
      counts     <= '0;
      full       <= '0;
    end else begin
      bit_step   <= checking;
      error_step <= checking && (bit_in != predicted);
      for (int i = 0; i < 8; i++) begin
        if (carry[i]) begin
          counts[8 * i +: 8] <= counts[8 * i +: 8] + 8'd1;
          full[i]            <= (counts[8 * i +: 8] == 8'hfe);
        end
      end
    end
  end

  assign bits_checked = counts[31:0];
  assign errors       = counts[63:32];

endmodule
