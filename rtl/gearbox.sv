// Word gearbox 20 to 10

module gearbox (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        word_en,
  input  logic [19:0] word,
  output logic [9:0]  data
);

  logic [9:0] upper;

  // Send the low half first
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      data  <= '0;
      upper <= '0;
    end else if (word_en) begin
      data  <= word[9:0];
      upper <= word[19:10];
    end else begin
      data  <= upper;
    end
  end

endmodule
