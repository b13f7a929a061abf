`timescale 1ns/1ps
// Pattern logic testbench

module tb_pattern;

  localparam int MAX_WORDS = 512;
  localparam int MAX_BITS  = MAX_WORDS * 20;
  localparam int SHOW      = 5;

  logic        clk_word = 1'b0;
  logic        rst_n    = 1'b1;
  logic [1:0]  pattern  = 2'd0;
  logic [19:0] word     = '0;
  logic        word_en;
  logic [19:0] word_out;
  logic [9:0]  data;

  logic        check_rst_n = 1'b1;
  logic        bit_en      = 1'b0;
  logic        bit_in      = 1'b0;
  logic        prbs31      = 1'b0;
  logic        locked;
  logic [31:0] bits_checked;
  logic [31:0] errors;

  int failures;
  int unknown_outputs;
  int shown;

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

  prbs_check line_checker (
    .clk_word     (clk_word),
    .rst_n        (check_rst_n),
    .bit_en       (bit_en),
    .bit_in       (bit_in),
    .prbs31       (prbs31),
    .locked       (locked),
    .bits_checked (bits_checked),
    .errors       (errors)
  );

  always #2 clk_word = ~clk_word;

  // Record a failure
  task automatic fail(string message);
    failures++;
    if (shown < SHOW * 10)
      $display("FAIL at %0t ns: %s", $time, message);
    shown++;
  endtask

  // Reference LFSRs, one bit at a time
  logic [6:0]  reference7;
  logic [30:0] reference31;
  int          square_count;

  function automatic logic next7();
    logic bit_out = reference7[6] ^ reference7[5];
    reference7 = {reference7[5:0], bit_out};
    return bit_out;
  endfunction

  function automatic logic next31();
    logic bit_out = reference31[30] ^ reference31[27];
    reference31 = {reference31[29:0], bit_out};
    return bit_out;
  endfunction

  task automatic reference_reset();
    reference7   = '1;
    reference31  = '1;
    square_count = 0;
  endtask

  // Expected line
  logic [9:0] halves[MAX_WORDS * 2];
  logic       line[MAX_BITS];
  int         halves_written;
  int         halves_read;
  int         words_seen;
  int         word_errors;
  int         gear_errors;

  task automatic model_reset();
    halves_written = 0;
    halves_read    = 0;
    words_seen     = 0;
  endtask

  // Check one cycle against the model
  // Called on the falling edge, after the generator and gearbox have settled
  // and before the driver changes the inputs for the next word.
  task automatic check_cycle();
    logic [19:0] expected;
    logic        bit7;
    logic        bit31;

    if (halves_read < halves_written) begin
      if (data !== halves[halves_read]) begin
        gear_errors++;
        fail($sformatf("gearbox half %0d is %b, expected %b", halves_read, data, halves[halves_read]));
      end
      for (int i = 0; i < 10; i++)
        line[halves_read * 10 + i] = data[i];
      halves_read++;
    end

    if (word_en) begin
      for (int i = 0; i < 20; i++) begin
        bit7  = next7();
        bit31 = next31();
        case (pattern)
          2'd0: expected[i] = word[i];
          2'd1: expected[i] = bit7;
          2'd2: expected[i] = bit31;
          2'd3: expected[i] = ((square_count / 8) % 2) == 0;
        endcase
        square_count = (pattern == 2'd3) ? square_count + 1 : 0;
      end
      if (word_out !== expected) begin
        word_errors++;
        fail($sformatf("word %0d with pattern %0d is %h, expected %h", words_seen, pattern, word_out, expected));
      end
      halves[halves_written]     = expected[9:0];
      halves[halves_written + 1] = expected[19:10];
      halves_written += 2;
      words_seen++;
    end
  endtask

  // Run one pattern for a number of words
  task automatic run_words(input logic [1:0] selected, input logic [19:0] value, input int count,
                           output int first_bit);
    int done = 0;
    pattern   = selected;
    word      = value;
    first_bit = words_seen * 20;
    while (done < count) begin
      @(negedge clk_word);
      check_cycle();
      if (word_en)
        done++;
    end
  endtask

  // Let the gearbox drain
  task automatic drain();
    repeat (4) begin
      @(negedge clk_word);
      check_cycle();
    end
  endtask

  // Look for unknown outputs
  task automatic check_known(string label);
    int unknown = 0;
    if ($isunknown(word_en))      unknown++;
    if ($isunknown(word_out))     unknown++;
    if ($isunknown(data))         unknown++;
    if ($isunknown(locked))       unknown++;
    if ($isunknown(bits_checked)) unknown++;
    if ($isunknown(errors))       unknown++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      fail($sformatf("%0d outputs unknown %s", unknown, label));
    end
  endtask

  task automatic check_reset_values(string label);
    check_known(label);
    if (word_en !== 1'b0 || word_out !== '0 || data !== '0)
      fail($sformatf("generator or gearbox not cleared %s", label));
    if (locked !== 1'b0 || bits_checked !== '0 || errors !== '0)
      fail($sformatf("checker not cleared %s", label));
  endtask

  // Apply both resets
  task automatic apply_reset();
    #1.3;
    rst_n       = 1'b0;
    check_rst_n = 1'b0;
    #0.2;
    check_reset_values("0.2 ns into reset");
    repeat (3) @(negedge clk_word);
    check_reset_values("during reset");
    rst_n       = 1'b1;
    check_rst_n = 1'b1;
    reference_reset();
    model_reset();
  endtask

  // Feed recorded line bits into the checker
  // Errors are placed at the bit numbers given, and -1 places none.
  // Each bit is held for two cycles with bit_en high in the second, and a
  // wrong bit is placed on bit_in while bit_en is low.
  task automatic feed_checker(input int first, input int count, input logic select31,
                              input int error_a, input int error_b, input int error_c);
    logic flip;
    @(negedge clk_word);
    check_rst_n = 1'b0;
    prbs31      = select31;
    bit_en      = 1'b0;
    @(negedge clk_word);
    check_rst_n = 1'b1;
    for (int n = 0; n < count; n++) begin
      flip = (n == error_a || n == error_b || n == error_c);
      bit_en = 1'b0;
      bit_in = ~line[first + n];
      @(negedge clk_word);
      bit_en = 1'b1;
      bit_in = line[first + n] ^ flip;
      @(negedge clk_word);
      if (n == (select31 ? 29 : 5) && locked !== 1'b0)
        fail("checker locked too early");
      if (n == (select31 ? 30 : 6) && locked !== 1'b1)
        fail("checker not locked after filling");
    end
    bit_en = 1'b0;
    @(negedge clk_word);
  endtask

  // Check the checker counts
  task automatic expect_counts(string label, input int count, input logic select31, input int expected_errors);
    int expected_checked = count - (select31 ? 31 : 7);
    $display("  %s: locked = %b, bits_checked = %0d, errors = %0d", label, locked, bits_checked, errors);
    if (locked !== 1'b1)
      fail($sformatf("%s: checker not locked", label));
    if (bits_checked !== expected_checked)
      fail($sformatf("%s: bits_checked %0d, expected %0d", label, bits_checked, expected_checked));
    if (errors !== expected_errors)
      fail($sformatf("%s: errors %0d, expected %0d", label, errors, expected_errors));
  endtask

  int word_start;
  int prbs7_start;
  int prbs31_start;
  int square_start;
  int square_again_start;
  int single_start;
  int resume_start;
  int restart_start;

  initial begin
    failures        = 0;
    unknown_outputs = 0;
    shown           = 0;
    word_errors     = 0;
    gear_errors     = 0;

    // Reset
    $display("reset: asynchronous assertion and cleared outputs");
    apply_reset();
    repeat (8) begin
      @(negedge clk_word);
      check_cycle();
      check_known("after reset");
    end

    // Generator and gearbox
    $display("generator: word mode, PRBS7, PRBS31, square8 against the reference");
    run_words(2'd0, 20'h5a3c9, 3, word_start);
    run_words(2'd1, 20'h00000, 20, prbs7_start);
    run_words(2'd2, 20'h00000, 150, prbs31_start);
    run_words(2'd3, 20'h00000, 4, square_start);
    run_words(2'd0, 20'h00001, 2, single_start);
    run_words(2'd3, 20'h00000, 2, square_again_start);
    run_words(2'd1, 20'h00000, 10, resume_start);
    drain();
    $display("  %0d words and %0d gearbox halves compared, %0d word and %0d gearbox mismatches",
             words_seen, halves_read, word_errors, gear_errors);

    // Sequence properties
    $display("sequences: PRBS7 period and recurrence, square8 runs, bit order");
    for (int n = 0; n < 127; n++)
      if (line[prbs7_start + n] !== line[prbs7_start + n + 127])
        fail($sformatf("PRBS7 does not repeat after 127 bits at bit %0d", n));
    for (int n = 7; n < 400; n++)
      if (line[prbs7_start + n] !== (line[prbs7_start + n - 6] ^ line[prbs7_start + n - 7]))
        fail($sformatf("PRBS7 recurrence broken at bit %0d", n));
    for (int n = 31; n < 3000; n++)
      if (line[prbs31_start + n] !== (line[prbs31_start + n - 28] ^ line[prbs31_start + n - 31]))
        fail($sformatf("PRBS31 recurrence broken at bit %0d", n));
    for (int n = 0; n < 80; n++)
      if (line[square_start + n] !== (((n / 8) % 2) == 0))
        fail($sformatf("square8 bit %0d is wrong", n));
    for (int n = 0; n < 8; n++)
      if (line[square_again_start + n] !== 1'b1)
        fail("square8 does not restart with ones");
    for (int n = 0; n < 40; n++)
      if (line[single_start + n] !== (n == 0 || n == 20))
        fail($sformatf("word mode bit %0d out of order", n));
    for (int n = 0; n < 20; n++)
      if (line[word_start + n] !== ((20'h5a3c9 >> n) & 1))
        fail($sformatf("word mode bit %0d differs from the word", n));

    // Checker
    $display("checker: lock, clean streams and three injected errors");
    feed_checker(prbs7_start, 400, 1'b0, -1, -1, -1);
    expect_counts("PRBS7 clean", 400, 1'b0, 0);
    feed_checker(prbs7_start, 400, 1'b0, 40, 200, 201);
    expect_counts("PRBS7 with 3 errors", 400, 1'b0, 3);
    feed_checker(prbs31_start, 3000, 1'b1, -1, -1, -1);
    expect_counts("PRBS31 clean", 3000, 1'b1, 0);
    feed_checker(prbs31_start, 3000, 1'b1, 100, 1500, 2800);
    expect_counts("PRBS31 with 3 errors", 3000, 1'b1, 3);

    // Wrong polynomial
    feed_checker(prbs31_start, 400, 1'b0, -1, -1, -1);
    $display("  PRBS31 into PRBS7 checker: errors = %0d of %0d", errors, bits_checked);
    if (errors < bits_checked / 4)
      fail("checker misses a wrong sequence");

    // Polynomial change
    prbs31 = 1'b1;
    @(negedge clk_word);
    @(negedge clk_word);
    if (locked !== 1'b0)
      fail("checker keeps its lock after a polynomial change");

    // Second reset
    $display("reset: mid-run reset restarts the PRBS from its seed");
    pattern = 2'd1;
    apply_reset();
    run_words(2'd1, 20'h00000, 8, restart_start);
    drain();
    for (int n = 0; n < 7; n++)
      if (line[restart_start + n] !== (n == 6))
        fail("PRBS7 does not start from the all-ones seed after reset");
    check_known("at the end");

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
