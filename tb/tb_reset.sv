`timescale 1ns/1ps
// Logic reset test

module tb_reset;

  localparam int ROUNDS = 4;
  localparam int OUTPUTS = 8;

  logic        clk_word;
  logic        rst_n;
  logic [2:0]  reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we;
  logic        bias_ok;
  logic        cmp_out;
  logic        cm_ok;
  logic        check_bit;
  logic        check_bit_en;
  logic [19:0] tx_word;
  logic [31:0] reg_rdata;
  logic [9:0]  data;
  logic [4:0]  dac;
  logic [1:0]  trim;
  logic [1:0]  tap;
  logic        en;
  logic        cmp_clk;
  logic        word_clk;

  tx_logic dut (
    .clk_word     (clk_word),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .bias_ok      (bias_ok),
    .cmp_out      (cmp_out),
    .cm_ok        (cm_ok),
    .check_bit    (check_bit),
    .check_bit_en (check_bit_en),
    .tx_word      (tx_word),
    .data         (data),
    .dac          (dac),
    .trim         (trim),
    .tap          (tap),
    .en           (en),
    .cmp_clk      (cmp_clk),
    .word_clk     (word_clk)
  );

  int  seed;
  int  checks;
  int  failures;
  bit  unknown_seen [OUTPUTS];
  bit  randomise;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // Drive every input unknown or random
  task automatic inputs_unknown();
    reg_addr     = 'x;
    reg_wdata    = 'x;
    reg_we       = 'x;
    bias_ok      = 'x;
    cmp_out      = 'x;
    cm_ok        = 'x;
    check_bit    = 'x;
    check_bit_en = 'x;
    tx_word      = 'x;
  endtask

  task automatic inputs_random();
    reg_addr     = 3'($urandom(seed));
    reg_wdata    = $urandom(seed);
    reg_we       = 1'($urandom(seed));
    bias_ok      = 1'($urandom(seed));
    cmp_out      = 1'($urandom(seed));
    cm_ok        = 1'($urandom(seed));
    check_bit    = 1'($urandom(seed));
    check_bit_en = 1'($urandom(seed));
    tx_word      = 20'($urandom(seed));
  endtask

  // Count the outputs that are unknown
  task automatic count_unknown(input string label);
    bit unknown [OUTPUTS];
    unknown[0] = $isunknown(reg_rdata);
    unknown[1] = $isunknown(data);
    unknown[2] = $isunknown(dac);
    unknown[3] = $isunknown(trim);
    unknown[4] = $isunknown(en);
    unknown[5] = $isunknown(cmp_clk);
    unknown[6] = $isunknown(word_clk);
    unknown[7] = $isunknown(tap);
    for (int output_index = 0; output_index < OUTPUTS; output_index++) begin
      check(!unknown[output_index], $sformatf("output %0d unknown %s", output_index, label));
      if (unknown[output_index])
        unknown_seen[output_index] = 1'b1;
    end
  endtask

  // Check the reset values of the slice outputs
  task automatic check_reset_values(input string label);
    check(data === 10'd0, $sformatf("data %b %s", data, label));
    check(dac === 5'd16, $sformatf("dac %b %s", dac, label));
    check(trim === 2'd0, $sformatf("trim %b %s", trim, label));
    check(tap === 2'd0, $sformatf("tap %b %s", tap, label));
    check(en === 1'b0, $sformatf("en %b %s", en, label));
    check(cmp_clk === 1'b0, $sformatf("cmp_clk %b %s", cmp_clk, label));
    check(word_clk === 1'b0, $sformatf("word_clk %b %s", word_clk, label));
  endtask

  // Clock from the load counter, unknown until it runs
  initial begin
    clk_word = 1'bx;
    #3.1;
    forever begin
      clk_word = 1'b0;
      #2;
      clk_word = 1'b1;
      #2;
    end
  end

  // Inputs change on the falling edge while randomise is set
  always @(negedge clk_word)
    if (randomise)
      inputs_random();

  initial begin
    int unknown_outputs;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    checks    = 0;
    failures  = 0;
    randomise = 1'b0;
    rst_n     = 1'bx;
    inputs_unknown();
    $display("reset test: %0d rounds, seed %0d", ROUNDS, seed);

    for (int round = 0; round < ROUNDS; round++) begin
      // Assert reset between edges with the inputs unknown
      randomise = 1'b0;
      inputs_unknown();
      #(1.3 + 0.7 * round);
      rst_n = 1'b0;
      #0.1;
      check_reset_values($sformatf("0.1 ns into reset, round %0d", round));
      repeat (3) @(negedge clk_word);
      check_reset_values($sformatf("in reset with unknown inputs, round %0d", round));

      // Release with random inputs
      // The first edge after release must still see reset through the two flops.
      randomise = 1'b1;
      inputs_random();
      @(posedge clk_word);
      #(0.5 + 0.9 * round);
      rst_n = 1'b1;
      @(posedge clk_word);
      #0.1;
      check_reset_values($sformatf("one edge after release, round %0d", round));
      repeat (200) begin
        @(negedge clk_word);
        count_unknown($sformatf("after release, round %0d", round));
      end
      $display("  round %0d: ends at %0.1f ns, en %b, dac %0d, data %h", round, $realtime, en, dac, data);
    end

    unknown_outputs = 0;
    for (int output_index = 0; output_index < OUTPUTS; output_index++)
      unknown_outputs += unknown_seen[output_index];
    $display("RESULT reset checks %0d failures %0d reset_unknown_outputs %0d", checks, failures, unknown_outputs);
    $finish;
  end

endmodule
