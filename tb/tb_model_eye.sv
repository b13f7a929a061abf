`timescale 1ps/1fs
// Model far-end waveform of the lane's words

module tb_model_eye;

  // Words are launched this long after clk_word rises, as in the lane bench
  localparam realtime LOGIC_DELAY = 1000.0;
  localparam realtime UI = 400.0;
  localparam realtime LOAD_DELAY = 3200.0;
  localparam int      WORDS = 4096;

  logic       en;
  logic [4:0] dac;
  logic [1:0] trim;
  logic [1:0] tap;
  logic       cmp_clk;
  logic [9:0] data;
  logic       clk_word;
  logic       cmp_out;
  logic       cm_ok;
  logic       bias_ok;
  real        rx_diff;
  real        rx_common;

  logic [9:0] words [0:WORDS-1];
  int         word_count;
  string      words_name;
  string      out_name;
  int         out_file;
  int         code;
  int         trim_code;
  int         weight;
  int         launched;
  int         rows;
  realtime    last_load;
  realtime    stop;

  // The far end every 4 ps, the step of the eye's phases, which halves the samples of 2 ps
  tx_model #(.RX_STEP_PS (4), .DC_START (1)) dut (.*);

  // Read the words, one ten-digit string a line with bit 0 last
  task automatic read_words();
    string line;
    string word;
    string extra;
    int    file;
    int    fields;
    int    line_number;
    file = $fopen(words_name, "r");
    if (file == 0)
      $fatal(1, "tb_model_eye: can't open %s", words_name);
    word_count = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      fields = $sscanf(line, "%s %s", word, extra);
      if (fields <= 0)
        continue;
      if (fields != 1 || word.len() != 10)
        $fatal(1, "tb_model_eye: %s line %0d is not a ten-bit word: %s", words_name, line_number, line);
      assert (word_count < WORDS) else $fatal(1, "tb_model_eye: more than %0d words", WORDS);
      for (int position = 0; position < 10; position++) begin
        if (word[position] == 8'h30)
          words[word_count][9 - position] = 1'b0;
        else if (word[position] == 8'h31)
          words[word_count][9 - position] = 1'b1;
        else
          $fatal(1, "tb_model_eye: %s line %0d is not a ten-bit word: %s", words_name, line_number, line);
      end
      word_count++;
    end
    $fclose(file);
    if (word_count == 0)
      $fatal(1, "tb_model_eye: %s holds no words", words_name);
  endtask

  // Set up
  initial begin
    if (!$value$plusargs("words=%s", words_name))
      $fatal(1, "tb_model_eye: no +words=FILE");
    if (!$value$plusargs("out=%s", out_name))
      $fatal(1, "tb_model_eye: no +out=FILE");
    if (!$value$plusargs("code=%d", code))
      $fatal(1, "tb_model_eye: no +code=N");
    if (!$value$plusargs("trim=%d", trim_code))
      trim_code = 0;
    if (!$value$plusargs("tap=%d", weight))
      weight = 0;
    if (code < 0 || code > 31 || trim_code < 0 || trim_code > 3 || weight < 0 || weight > 3)
      $fatal(1, "tb_model_eye: code %0d, trim %0d or tap %0d out of range", code, trim_code, weight);
    read_words();
    out_file = $fopen(out_name, "w");
    if (out_file == 0)
      $fatal(1, "tb_model_eye: can't write %s", out_name);
    $display("tb_model_eye: %0d words from %s, code %0d, trim %0d, tap %0d", word_count, words_name, code, trim_code, weight);

    en = 1'b1;
    dac = code[4:0];
    trim = trim_code[1:0];
    tap = weight[1:0];
    cmp_clk = 1'b0;
    data = '0;
    launched = 0;
    rows = 0;
  end

  // Launch one word after each rise of clk_word, holding the last
  always @(posedge clk_word) begin
    if (launched < word_count) begin
      if (launched == word_count - 1)
        last_load = $realtime + LOAD_DELAY;
      #(LOGIC_DELAY);
      data = words[launched];
      launched++;
    end
  end

  // Write each far-end sample once the model has taken it
  always @(dut.sample) begin
    #1;
    $fwrite(out_file, "%.6e %.6e %.6e %.6e\n", ($realtime - 1.0) * 1.0e-12, rx_diff, ($realtime - 1.0) * 1.0e-12, rx_common);
    rows++;
  end

  // Stop ten bits and 4 ns after the last word is loaded
  initial begin
    wait (launched == word_count && word_count > 0);
    stop = last_load + 10 * UI + 4000.0;
    #(stop - $realtime);
    $fclose(out_file);
    $display("tb_model_eye: wrote %0d rows to %s, %.1f ns", rows, out_name, $realtime / 1000.0);
    $finish;
  end

endmodule
