// Lane pattern generator

module pattern_gen (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [1:0]  pattern,
  input  logic [19:0] word,
  output logic        word_en,
  output logic [19:0] word_out
);

  localparam logic [1:0] PATTERN_WORD    = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7   = 2'd1;
  localparam logic [1:0] PATTERN_PRBS31  = 2'd2;
  localparam logic [1:0] PATTERN_SQUARE8 = 2'd3;

  logic        phase;
  logic [6:0]  prbs7_state;
  logic [6:0]  prbs7_next;
  logic [30:0] prbs31_state;
  logic [30:0] prbs31_next;
  logic [3:0]  square_phase;
  logic [19:0] prbs7_word;
  logic [19:0] prbs31_word;
  logic [19:0] square_word;
  logic [19:0] next_word;

  // Step an LFSR by one word
  // Bit 0 is the earliest bit, and state[0] always holds the last bit made.
  function automatic logic [26:0] prbs7_step(logic [6:0] state);
    logic [19:0] bits;
    for (int i = 0; i < 20; i++) begin
      bits[i] = state[6] ^ state[5];
      state   = {state[5:0], bits[i]};
    end
    return {state, bits};
  endfunction

  function automatic logic [50:0] prbs31_step(logic [30:0] state);
    logic [19:0] bits;
    for (int i = 0; i < 20; i++) begin
      bits[i] = state[30] ^ state[27];
      state   = {state[29:0], bits[i]};
    end
    return {state, bits};
  endfunction

  // Build the square wave
  function automatic logic [19:0] square_step(logic [3:0] position);
    logic [19:0] bits;
    for (int i = 0; i < 20; i++) begin
      bits[i]  = ~position[3];
      position = position + 4'd1;
    end
    return bits;
  endfunction

  assign {prbs7_next, prbs7_word}   = prbs7_step(prbs7_state);
  assign {prbs31_next, prbs31_word} = prbs31_step(prbs31_state);
  assign square_word                = square_step(square_phase);

  // Select the pattern
  always_comb begin
    case (pattern)
      PATTERN_WORD:    next_word = word;
      PATTERN_PRBS7:   next_word = prbs7_word;
      PATTERN_PRBS31:  next_word = prbs31_word;
      PATTERN_SQUARE8: next_word = square_word;
      default:         next_word = word;
    endcase
  end

  // Advance every other cycle
  // word_en is high in the cycle after an advance, while word_out holds the new
  // word, and pattern and word are sampled on the edge that ends the other cycle.
  // Both LFSRs run whatever the pattern, so a pattern change never restarts them.
  // The square wave starts with its eight ones each time it is selected.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= 1'b0;
      word_en      <= 1'b0;
      word_out     <= '0;
      prbs7_state  <= '1;
      prbs31_state <= '1;
      square_phase <= '0;
    end else begin
      phase   <= ~phase;
      word_en <= phase;
      if (phase) begin
        prbs7_state  <= prbs7_next;
        prbs31_state <= prbs31_next;
        square_phase <= (pattern == PATTERN_SQUARE8) ? square_phase + 4'd4 : 4'd0;
        word_out     <= next_word;
      end
    end
  end

endmodule
