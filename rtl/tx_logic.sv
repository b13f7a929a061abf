// Transmit slice logic top

module tx_logic (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,     // registered, one cycle after reg_addr
  input  logic        bias_ok,
  input  logic        cmp_out,
  input  logic        cm_ok,
  input  logic        check_bit,
  input  logic        check_bit_en,
  input  logic [19:0] tx_word,       // from the switch ASIC, launched on word_clk
  output logic [9:0]  data,
  output logic [4:0]  dac,
  output logic [1:0]  trim,
  output logic [1:0]  tap,
  output logic        en,
  output logic        cmp_clk,
  output logic        word_clk
);

  localparam logic [1:0] PATTERN_WORD = 2'd0;

  logic        reset_first;
  logic        core_rst_n;
  logic        bias_ok_sync;
  logic        cmp_out_sync;
  logic        cm_ok_sync;
  logic        enable;
  logic        start;
  logic        clear_lost;
  logic [1:0]  pattern;
  logic        check_prbs31;
  logic        use_tx_word;
  logic [19:0] word;
  logic [1:0]  pattern_sent;
  logic [19:0] word_sent;
  logic [4:0]  dac_code;
  logic        override;
  logic        searching;
  logic        starting;
  logic [2:0]  state;
  logic [2:0]  fault;
  logic        ready;
  logic [4:0]  found;
  logic [4:0]  dac_next;
  logic        bias_lost;
  logic        cm_lost;
  logic        word_en;
  logic [19:0] word_out;
  logic        check_locked;
  logic [31:0] check_bits;
  logic [31:0] check_errors;

  // Release reset on the second edge
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      reset_first <= 1'b0;
      core_rst_n  <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      core_rst_n  <= reset_first;
    end
  end

  // Synchronise the slice's flags
  sync2 bias_ok_synchroniser (.clk_word(clk_word), .rst_n(core_rst_n), .in(bias_ok), .out(bias_ok_sync));
  sync2 cmp_out_synchroniser (.clk_word(clk_word), .rst_n(core_rst_n), .in(cmp_out), .out(cmp_out_sync));
  sync2 cm_ok_synchroniser   (.clk_word(clk_word), .rst_n(core_rst_n), .in(cm_ok),   .out(cm_ok_sync));

  tx_regs registers (
    .clk_word     (clk_word),
    .rst_n        (core_rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .enable       (enable),
    .start        (start),
    .clear_lost   (clear_lost),
    .pattern      (pattern),
    .check_prbs31 (check_prbs31),
    .use_tx_word  (use_tx_word),
    .word         (word),
    .dac_code     (dac_code),
    .override     (override),
    .trim         (trim),
    .tap          (tap),
    .searching    (searching),
    .starting     (starting),
    .state        (state),
    .fault        (fault),
    .ready        (ready),
    .found        (found),
    .dac_next     (dac_next),
    .bias_lost    (bias_lost),
    .cm_lost      (cm_lost),
    .check_locked (check_locked),
    .check_bits   (check_bits),
    .check_errors (check_errors)
  );

  tx_sequencer sequencer (
    .clk_word      (clk_word),
    .rst_n         (core_rst_n),
    .enable        (enable),
    .start         (start),
    .override      (override),
    .override_code (dac_code),
    .bias_ok       (bias_ok_sync),
    .cmp_out       (cmp_out_sync),
    .cm_ok         (cm_ok_sync),
    .clear_lost    (clear_lost),
    .en            (en),
    .dac           (dac),
    .dac_next      (dac_next),
    .cmp_clk       (cmp_clk),
    .state         (state),
    .fault         (fault),
    .ready         (ready),
    .found         (found),
    .searching     (searching),
    .starting      (starting),
    .bias_lost     (bias_lost),
    .cm_lost       (cm_lost)
  );

  // Send the ASIC's words in place of the pattern
  // tx_word goes through the generator's word mode, so it is sampled with the
  // same enable as the WORD register.
  assign pattern_sent = use_tx_word ? PATTERN_WORD : pattern;
  assign word_sent    = use_tx_word ? tx_word : word;

  pattern_gen generator (
    .clk_word (clk_word),
    .rst_n    (core_rst_n),
    .pattern  (pattern_sent),
    .word     (word_sent),
    .word_en  (word_en),
    .word_out (word_out)
  );

  gearbox gear (
    .clk_word (clk_word),
    .rst_n    (core_rst_n),
    .word_en  (word_en),
    .word     (word_out),
    .data     (data)
  );

  prbs_check line_checker (
    .clk_word     (clk_word),
    .rst_n        (core_rst_n),
    .bit_en       (check_bit_en),
    .bit_in       (check_bit),
    .prbs31       (check_prbs31),
    .locked       (check_locked),
    .bits_checked (check_bits),
    .errors       (check_errors)
  );

  // Tell the switch ASIC when to launch
  // It rises on the edge that samples a word, so the next word launched on it
  // has two cycles of setup.
  always_ff @(posedge clk_word or negedge core_rst_n) begin
    if (!core_rst_n)
      word_clk <= 1'b0;
    else
      word_clk <= ~word_en;
  end

endmodule
