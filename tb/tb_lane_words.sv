`timescale 1ns/1ps
// Lane word file writer

module tb_lane_words;

  // Segment lengths in bits
  // Each is rounded up to whole 20-bit words because the pattern only changes
  // between words, so SQUARE_BITS = 32 is sent as 40 bits, ending in a third
  // run of eight ones.
  localparam int WARMUP_BITS = 80;
  localparam int PRBS_BITS   = 340;
  localparam int SQUARE_BITS = 32;
  // One word of zeros closes the third run with a fifth edge after eight equal
  // bits. The serialiser repeats the last word once the file ends, so the line
  // stays at zero after it. The settled swing comes from the operating point,
  // so no long held run is sent.
  localparam int ZEROS_BITS  = 20;

  localparam int SEGMENTS  = 4;
  localparam int WORD_BITS = 20;

  logic        clk_word = 1'b0;
  logic        rst_n    = 1'b0;
  logic [1:0]  pattern;
  logic [19:0] word;
  logic        word_en;
  logic [19:0] word_out;
  logic [9:0]  data;

  string words_name;
  string bits_name;
  integer words_file;
  integer bits_file;
  int total_words;
  int sent;
  int bit_index;

  pattern_gen generator (
    .clk_word (clk_word),
    .rst_n    (rst_n),
    .pattern  (pattern),
    .word     (word),
    .word_en  (word_en),
    .word_out (word_out)
  );

  gearbox gear (
    .clk_word (clk_word),
    .rst_n    (rst_n),
    .word_en  (word_en),
    .word     (word_out),
    .data     (data)
  );

  always #2 clk_word = ~clk_word;

  // Segment table
  function automatic int segment_bits(int segment);
    case (segment)
      0:       return WARMUP_BITS;
      1:       return PRBS_BITS;
      2:       return SQUARE_BITS;
      default: return ZEROS_BITS;
    endcase
  endfunction

  function automatic string segment_name(int segment);
    case (segment)
      0:       return "warmup";
      1:       return "prbs";
      2:       return "square";
      default: return "zeros";
    endcase
  endfunction

  function automatic logic [1:0] segment_pattern(int segment);
    case (segment)
      0, 1:    return 2'd1;
      2:       return 2'd3;
      default: return 2'd0;
    endcase
  endfunction

  function automatic int segment_words(int segment);
    return (segment_bits(segment) + WORD_BITS - 1) / WORD_BITS;
  endfunction

  // Find the segment of a word
  function automatic int segment_of(int word_index);
    int first = 0;
    for (int segment = 0; segment < SEGMENTS; segment++) begin
      first += segment_words(segment);
      if (word_index < first)
        return segment;
    end
    return SEGMENTS - 1;
  endfunction

  // Set the inputs for one word
  task automatic set_inputs(int word_index);
    pattern = segment_pattern(segment_of(word_index));
    word    = 20'h00000;
  endtask

  // Open the files and report the plan
  initial begin
    if (!$value$plusargs("words=%s", words_name))
      words_name = "lane_words.txt";
    if (!$value$plusargs("bits=%s", bits_name))
      bits_name = "lane_bits.txt";
    words_file = $fopen(words_name, "w");
    bits_file  = $fopen(bits_name, "w");
    if (words_file == 0 || bits_file == 0)
      $fatal(1, "cannot open %s or %s", words_name, bits_name);

    total_words = 0;
    for (int segment = 0; segment < SEGMENTS; segment++) begin
      $display("segment %-6s %4d bits asked, %4d bits sent", segment_name(segment),
               segment_bits(segment), segment_words(segment) * WORD_BITS);
      total_words += segment_words(segment);
    end
    $display("writing %0d data words (%0d bits) to %s and %s",
             2 * total_words, total_words * WORD_BITS, words_name, bits_name);
  end

  // Drive the generator
  // Inputs change on the falling edge after word_en rises, well before the next
  // advance of the generator.
  initial begin
    set_inputs(0);
    repeat (3) @(negedge clk_word);
    rst_n = 1'b1;
    sent = 0;
    while (sent < total_words) begin
      @(negedge clk_word);
      if (word_en) begin
        sent++;
        set_inputs(sent);
      end
    end
  end

  // Record the gearbox output
  // Each line of the words file holds data[9:0] as ten binary digits with
  // data[9] first, so the last digit is the first bit on the line. Each line of
  // the bits file holds one bit and its segment, in sending order.
  initial begin
    wait (rst_n);
    do @(negedge clk_word); while (!word_en);
    bit_index = 0;
    for (int half = 0; half < 2 * total_words; half++) begin
      @(negedge clk_word);
      $fwrite(words_file, "%b\n", data);
      for (int i = 0; i < 10; i++) begin
        $fwrite(bits_file, "%b %s\n", data[i], segment_name(segment_of(bit_index / WORD_BITS)));
        bit_index++;
      end
    end
    $fclose(words_file);
    $fclose(bits_file);
    $display("words = %0d", 2 * total_words);
    $display("bits = %0d", bit_index);
    $finish;
  end

endmodule
