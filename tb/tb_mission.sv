`timescale 1ps/1ps
// Mission words from the switch ASIC

module tb_mission;

  localparam int CYCLE_PS = 4000;
  localparam int WORDS    = 200;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_WORD    = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  localparam logic [31:0] CONTROL_TX_WORD = 32'h24;  // tx_word over PRBS7
  localparam logic [31:0] CONTROL_WORD    = 32'h00;

  logic        clk_word = 1'b0;
  logic        rst_n    = 1'b0;
  logic [2:0]  reg_addr = ADDR_STATUS;
  logic [31:0] reg_wdata = '0;
  logic        reg_we   = 1'b0;
  logic [31:0] reg_rdata;
  logic [19:0] tx_word  = '0;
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
    .bias_ok      (1'b0),
    .cmp_out      (1'b0),
    .cm_ok        (1'b0),
    .check_bit    (1'b0),
    .check_bit_en (1'b0),
    .tx_word      (tx_word),
    .data         (data),
    .dac          (dac),
    .trim         (trim),
    .tap          (tap),
    .en           (en),
    .cmp_clk      (cmp_clk),
    .word_clk     (word_clk)
  );

  always #(CYCLE_PS / 2) clk_word = ~clk_word;

  int checks;
  int failures;
  int shown;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (shown < 40)
        $display("FAIL at %0.1f ns: %s", $realtime / 1000.0, message);
      shown++;
    end
  endtask

  // Known words
  // Each half is different from every other half sent, so a lost, doubled or
  // swapped half shows.
  function automatic logic [19:0] known_word(input int index);
    logic [9:0] low;
    low = 10'(index * 2 + 1) ^ 10'h155;
    return {low ^ 10'h3ff, low};
  endfunction

  // Switch ASIC
  // Launches the next word launch_ps after each rising word_clk, anywhere in
  // the two cycles before the generator samples it.
  int      launch_ps;
  int      launched;
  bit      sending;
  realtime first_launch;

  always @(posedge word_clk)
    if (sending) begin
      if (launched == 0)
        first_launch = $realtime;
      tx_word <= #(launch_ps) known_word(launched);
      launched++;
    end

  // Register access on the falling edge
  task automatic write_register(input logic [2:0] address, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we    = 1'b0;
    reg_addr  = ADDR_STATUS;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    @(negedge clk_word);
    value    = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  // Halves on data, taken on the falling edge
  logic [9:0] halves [$];
  realtime    taken [$];

  task automatic record(input int cycles);
    repeat (cycles) begin
      @(negedge clk_word);
      halves.push_back(data);
      taken.push_back($realtime);
    end
  endtask

  // Check the words in the order sent, low half first
  task automatic check_order(input string label);
    logic [19:0] expected;
    int start;
    int matched;
    int latency;
    expected = known_word(0);
    start    = -1;
    for (int position = 0; position < halves.size() && start < 0; position++)
      if (halves[position] == expected[9:0])
        start = position;
    check(start >= 0, $sformatf("%s: the first word never reached data", label));
    if (start < 0)
      return;

    // Check the latency from the launching word_clk edge
    // The word is sampled two clk_word edges after word_clk rose and reaches
    // data on the third, whatever the launch delay in those two cycles.
    latency = int'((taken[start] - CYCLE_PS / 2 - first_launch) / CYCLE_PS);
    check(latency == 3, $sformatf("%s: the first word reached data %0d edges after its word_clk edge, expected 3",
                                  label, latency));
    matched = 0;
    for (int index = 0; index < WORDS && start + 2 * index + 1 < halves.size(); index++) begin
      expected = known_word(index);
      check(halves[start + 2 * index] == expected[9:0],
            $sformatf("%s: half %0d is %h, expected the low half %h of word %0d", label, 2 * index,
                      halves[start + 2 * index], expected[9:0], index));
      check(halves[start + 2 * index + 1] == expected[19:10],
            $sformatf("%s: half %0d is %h, expected the high half %h of word %0d", label, 2 * index + 1,
                      halves[start + 2 * index + 1], expected[19:10], index));
      matched++;
    end
    check(matched >= WORDS - 4, $sformatf("%s: only %0d words followed the first", label, matched));
    $display("  %s: first word on data %0d edges after its word_clk edge, %0d words in order", label, latency, matched);
  endtask

  // Send a run of words with one launch delay
  task automatic send_words(input int delay_ps, input string label);
    sending   = 1'b0;
    launched  = 0;
    launch_ps = delay_ps;
    halves.delete();
    taken.delete();
    @(posedge word_clk);
    sending = 1'b1;
    record(2 * WORDS + 8);
    sending = 1'b0;
    check_order(label);
  endtask

  initial begin
    logic [31:0] value;
    checks   = 0;
    failures = 0;
    shown    = 0;
    sending  = 1'b0;

    // Reset
    repeat (3) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_word);

    // Select tx_word over a running pattern
    $display("case mission: tx_word selected over PRBS7, %0d words a run", WORDS);
    write_register(ADDR_CONTROL, CONTROL_TX_WORD);
    read_register(ADDR_CONTROL, value);
    check(value == CONTROL_TX_WORD, $sformatf("control reads %h, expected %h", value, CONTROL_TX_WORD));

    // Launch early and late in the two cycles
    send_words(300, "launch 0.3 ns after word_clk");
    send_words(2 * CYCLE_PS - 300, "launch 0.3 ns before the sampling edge");
    send_words(CYCLE_PS + 1000, "launch 5 ns after word_clk");

    // Return to the WORD register
    // tx_word keeps moving, and only the register's halves may appear, low first.
    $display("case mission: back to the WORD register");
    write_register(ADDR_WORD, 32'h5_a3c9);
    write_register(ADDR_CONTROL, CONTROL_WORD);
    tx_word <= 20'h0_0ff0;
    halves.delete();
    taken.delete();
    record(12);
    begin
      int start;
      start = (halves[4] == 10'h3c9) ? 4 : 5;
      for (int position = start; position < 12; position++)
        check(halves[position] == (((position - start) % 2 == 0) ? 10'h3c9 : 10'h168),
              $sformatf("half %0d is %h with the WORD register selected", position, halves[position]));
    end

    $display("RESULT mission checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
