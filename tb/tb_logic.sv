`timescale 1ps/1fs
// Logic bench around the slice model

module tb_logic;

  localparam int CYCLE_PS = 4000;
  localparam int UI_PS    = 400;

  localparam int SETTLE_CYCLES  = 128;
  localparam int DECISION_LIMIT = 64;
  localparam int BIAS_LIMIT     = 4096;
  localparam int CM_LIMIT       = 4096;

  // cmp_out must be valid this long after cmp_clk rises at the slice pins
  localparam int LATENCY_LIMIT_PS = 4500;

  // Output budget of cmp_clk, from the clk_word edge to the slice pin
  localparam int CMP_CLK_BUDGET_PS = 3000;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_DAC     = 3'd1;
  localparam logic [2:0] ADDR_TRIM    = 3'd2;
  localparam logic [2:0] ADDR_WORD    = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;
  localparam logic [2:0] ADDR_BITS    = 3'd5;
  localparam logic [2:0] ADDR_ERRORS  = 3'd6;

  localparam logic [2:0] STATE_IDLE        = 3'd0;
  localparam logic [2:0] STATE_BIAS        = 3'd1;
  localparam logic [2:0] STATE_TRACK       = 3'd2;
  localparam logic [2:0] STATE_CONFIRM     = 3'd3;
  localparam logic [2:0] STATE_COMMON_MODE = 3'd4;
  localparam logic [2:0] STATE_READY       = 3'd5;
  localparam logic [2:0] STATE_FAULT       = 3'd6;

  localparam logic [2:0] FAULT_NONE        = 3'd0;
  localparam logic [2:0] FAULT_BIAS        = 3'd1;
  localparam logic [2:0] FAULT_CAL_TIMEOUT = 3'd2;
  localparam logic [2:0] FAULT_UNSTABLE    = 3'd3;
  localparam logic [2:0] FAULT_DAC_END     = 3'd4;
  localparam logic [2:0] FAULT_CM          = 3'd5;
  localparam logic [2:0] FAULT_BIAS_LOST   = 3'd6;
  localparam logic [2:0] FAULT_CM_LOST     = 3'd7;

  localparam logic [1:0] PATTERN_WORD   = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7  = 2'd1;
  localparam logic [1:0] PATTERN_PRBS31 = 2'd2;

  // Slice and logic
  logic        rst_n = 1'b1;
  logic [2:0]  reg_addr = ADDR_STATUS;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic        check_bit = 1'b0;
  logic        check_bit_en = 1'b0;
  logic [9:0]  data;
  logic [4:0]  dac;
  logic [1:0]  trim;
  logic [1:0]  tap;
  logic        en;
  logic        cmp_clk;
  logic        word_clk;
  logic        clk_word;
  logic        cmp_out;
  logic        cm_ok;
  logic        bias_ok;
  logic        cmp_clk_slice;
  logic        cmp_out_logic = 1'b0;
  logic        cm_ok_logic;
  logic        bias_ok_logic;
  real         rx_diff;
  real         rx_common;

  tx_logic dut (
    .clk_word     (clk_word),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .bias_ok      (bias_ok_logic),
    .cmp_out      (cmp_out_logic),
    .cm_ok        (cm_ok_logic),
    .check_bit    (check_bit),
    .check_bit_en (check_bit_en),
    .tx_word      (20'd0),
    .data         (data),
    .dac          (dac),
    .trim         (trim),
    .tap          (tap),
    .en           (en),
    .cmp_clk      (cmp_clk),
    .word_clk     (word_clk)
  );

  tx_model slice (
    .en        (en),
    .dac       (dac),
    .trim      (trim),
    .tap       (tap),
    .cmp_clk   (cmp_clk_slice),
    .data      (data),
    .clk_word  (clk_word),
    .cmp_out   (cmp_out),
    .cm_ok     (cm_ok),
    .bias_ok   (bias_ok),
    .rx_diff   (rx_diff),
    .rx_common (rx_common)
  );

  // Flags between the slice and the logic
  // A case can hold bias_ok or cm_ok low at the logic, late cmp_clk by its output
  // budget and late the comparator's decision beyond the model's own.
  bit      bias_drop = 1'b0;
  bit      cm_drop = 1'b0;
  int      cmp_clk_late_ps = 0;
  int      decision_added_ps = 0;

  assign bias_ok_logic = bias_ok & ~bias_drop;
  assign cm_ok_logic   = cm_ok & ~cm_drop;

  always @(cmp_clk)
    if (cmp_clk_late_ps == 0)
      cmp_clk_slice = cmp_clk;
    else
      cmp_clk_slice <= #(cmp_clk_late_ps) cmp_clk;

  always @(cmp_out)
    if (decision_added_ps == 0)
      cmp_out_logic = cmp_out;
    else
      cmp_out_logic <= #(decision_added_ps) cmp_out;

  // Measure the model comparator's own decision delay
  realtime slice_clk_rose;
  realtime model_decision_ps;

  initial begin
    slice_clk_rose    = -1.0;
    model_decision_ps = 0.0;
  end

  always @(posedge cmp_clk_slice)
    slice_clk_rose = $realtime;

  always @(cmp_out)
    if (slice_clk_rose >= 0.0 && $realtime - slice_clk_rose > model_decision_ps)
      model_decision_ps = $realtime - slice_clk_rose;

  // Receiver and its own checker at the bit rate
  logic        bit_clk = 1'b0;
  logic        bit_rst_n = 1'b1;
  logic        bit_value = 1'b0;
  logic        bit_prbs31 = 1'b0;
  logic        bit_locked;
  logic [31:0] bit_checked;
  logic [31:0] bit_errors;

  prbs_check receiver_checker (
    .clk_word     (bit_clk),
    .rst_n        (bit_rst_n),
    .bit_en       (1'b1),
    .bit_in       (bit_value),
    .prbs31       (bit_prbs31),
    .locked       (bit_locked),
    .bits_checked (bit_checked),
    .errors       (bit_errors)
  );

  // Bench results
  string case_name;
  string params_name;
  string trace_name;
  integer trace_file;
  int checks;
  int failures;
  int nocal_timeouts;
  int noisy_misses;
  int bits_checked;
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

  // Cycle count and status
  longint cycle;
  logic [31:0] status;
  logic [2:0]  status_state;
  logic [2:0]  status_fault;
  logic        status_ready;
  logic [4:0]  status_found;
  logic        status_bias_lost;
  logic        status_cm_lost;
  logic [4:0]  status_dac;

  always @(posedge clk_word)
    cycle++;

  // Follow the read latency
  // reg_rdata holds the register addressed before the last clk_word edge.
  logic [2:0] read_addr = ADDR_STATUS;

  always @(posedge clk_word)
    read_addr <= reg_addr;

  assign status       = (read_addr == ADDR_STATUS) ? reg_rdata : 'x;
  assign status_state = status[2:0];
  assign status_fault = status[6:4];
  assign status_ready = status[7];
  assign status_found = status[12:8];
  assign status_bias_lost = status[13];
  assign status_cm_lost   = status[14];
  assign status_dac       = status[28:24];

  // Compare STATUS with the DAC pins on every cycle that reads it
  // The read data is live from the first edge with the core out of reset.
  bit status_live = 1'b0;
  int dac_compared;
  int dac_disagreed;

  always @(posedge clk_word)
    status_live <= (dut.core_rst_n === 1'b1);

  always @(negedge clk_word)
    if (status_live && read_addr == ADDR_STATUS) begin
      dac_compared++;
      if (status_dac !== dac) begin
        dac_disagreed++;
        check(1'b0, $sformatf("STATUS reads dac %0d, the pins carry %0d", status_dac, dac));
      end
    end

  // Check the bias wait on every exit from it
  // The bias_ok that ends the wait must have risen after en last rose.
  realtime en_rose_at;
  realtime bias_rose_at;
  int      bias_waits;

  initial begin
    en_rose_at   = -1.0;
    bias_rose_at = -1.0;
  end

  always @(posedge en)
    en_rose_at = $realtime;

  always @(posedge bias_ok)
    bias_rose_at = $realtime;

  logic [2:0] state_before = STATE_IDLE;

  always @(negedge clk_word) begin
    if (state_before == STATE_BIAS && (dut.state == STATE_TRACK || dut.state == STATE_COMMON_MODE)) begin
      bias_waits++;
      check(bias_ok === 1'b1 && en === 1'b1 && bias_rose_at >= en_rose_at,
            $sformatf("bias wait passed at %0.1f ns on a bias_ok that rose at %0.1f ns, en rose at %0.1f ns",
                      $realtime / 1000.0, bias_rose_at / 1000.0, en_rose_at / 1000.0));
    end
    state_before = dut.state;
  end

  // Decisions against the timing rules
  // Every cmp_clk pulse must come at least 128 cycles after the code moved and
  // at least 8 cycles after the pulse before it. A calibration pulse or a watch
  // pulse in ready must also come 128 cycles after the pulse before it ended.
  realtime last_code_change;
  realtime last_cmp_rise;
  realtime last_cmp_fall;
  int      decisions;
  int      cal_decisions;
  int      cm_decisions;
  int      watch_decisions;
  logic [2:0] state_at_pulse;
  logic [4:0] code_at_pulse;
  bit         pulse_seen = 1'b0;

  initial begin
    last_code_change = 0;
    last_cmp_rise    = -1.0e9;
    last_cmp_fall    = -1.0e9;
  end

  always @(dac)
    last_code_change = $realtime;

  always @(posedge en)
    last_code_change = $realtime;

  always @(posedge cmp_clk) begin
    pulse_seen     = 1'b1;
    state_at_pulse = status_state;
    code_at_pulse  = dac;
    decisions++;
    if (state_at_pulse == STATE_TRACK || state_at_pulse == STATE_CONFIRM) begin
      cal_decisions++;
      check($realtime - last_cmp_fall >= SETTLE_CYCLES * CYCLE_PS,
            $sformatf("calibration pulse %0.0f ns after the pulse before it", ($realtime - last_cmp_fall) / 1000.0));
    end
    if (state_at_pulse == STATE_COMMON_MODE)
      cm_decisions++;
    if (dut.state == STATE_READY) begin
      watch_decisions++;
      check($realtime - last_cmp_fall >= SETTLE_CYCLES * CYCLE_PS,
            $sformatf("watch pulse %0.0f ns after the pulse before it", ($realtime - last_cmp_fall) / 1000.0));
    end
    check($realtime - last_code_change >= SETTLE_CYCLES * CYCLE_PS,
          $sformatf("cmp_clk rose %0.0f ns after the code moved", ($realtime - last_code_change) / 1000.0));
    check($realtime - last_cmp_rise >= 8 * CYCLE_PS,
          $sformatf("cmp_clk period %0.0f ns", ($realtime - last_cmp_rise) / 1000.0));
    check(en === 1'b1, "cmp_clk pulsed with en low");
    last_cmp_rise = $realtime;
  end

  always @(negedge cmp_clk)
    last_cmp_fall = $realtime;

  // Write the training trace
  always @(negedge cmp_clk)
    if (trace_file != 0 && pulse_seen)
      $fwrite(trace_file, "%0d %0d %0d %0d\n", cycle, code_at_pulse, cmp_out, state_at_pulse);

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

  function automatic logic [31:0] control_word(input logic enable, input logic start,
                                               input logic [1:0] pattern, input logic prbs31);
    return {27'd0, prbs31, pattern, start, enable};
  endfunction

  // Tap weight on the slice pins
  // The sequencer's state is read inside the logic to know exactly where a write landed.
  int         tap_changes;
  realtime    tap_changed_at;
  realtime    search_started_at;
  logic [2:0] state_at_tap_write;

  initial begin
    tap_changes       = 0;
    tap_changed_at    = -1.0;
    search_started_at = -1.0;
  end

  always @(tap) begin
    tap_changes++;
    tap_changed_at = $realtime;
  end

  always @(dut.state)
    if (dut.state == STATE_BIAS)
      search_started_at = $realtime;

  always @(posedge clk_word)
    if (reg_we === 1'b1 && reg_addr == ADDR_TRIM)
      state_at_tap_write = dut.state;

  // Write a weight with trim 0
  // Checks that the write takes the pins on its own edge, or leaves them alone
  // while a search runs.
  task automatic write_tap(input logic [1:0] weight, input bit held, input string label);
    logic [1:0] previous;
    @(negedge clk_word);
    previous = tap;
    write_register(ADDR_TRIM, {26'd0, weight, 4'd0});
    if (held)
      check(tap === previous, $sformatf("%s: tap moved to %0d during the search, expected %0d until the next start",
                                      label, tap, previous));
    else
      check(tap === weight, $sformatf("%s: tap %0d after the write, expected %0d", label, tap, weight));
  endtask

  // Read TAP and the applied weight from TRIM
  task automatic expect_tap_read(input logic [1:0] written, input logic [1:0] applied, input string label);
    logic [31:0] value;
    read_register(ADDR_TRIM, value);
    check(value == {22'd0, applied, 2'd0, written, 4'd0},
          $sformatf("%s: TRIM reads %h, expected tap %0d written and %0d applied", label, value, written, applied));
    check(tap === applied, $sformatf("%s: tap output %0d, expected %0d", label, tap, applied));
  endtask

  // Parameters of the typical slice
  real margin_mv [0:31];
  real vod_mv [0:31];
  real cmp_offset_mv;
  real cmp_noise_mv;
  int  dc_code;
  int  expected_code;

  task automatic read_params();
    integer file;
    string  line;
    int     index;
    real    value;
    string  key;
    for (int code = 0; code < 32; code++) begin
      margin_mv[code] = 1.0e9;
      vod_mv[code]    = -1.0;
    end
    cmp_offset_mv = 0.0;
    cmp_noise_mv  = -1.0;
    dc_code       = -1;
    file = $fopen(params_name, "r");
    if (file == 0)
      $fatal(1, "cannot open params file %s", params_name);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "margin_mv_c%d %f", index, value) == 2 && index >= 0 && index < 32)
        margin_mv[index] = value;
      else if ($sscanf(line, "vod_mv_c%d %f", index, value) == 2 && index >= 0 && index < 32)
        vod_mv[index] = value;
      else if ($sscanf(line, "cmp_offset_mv %f", value) == 1)
        cmp_offset_mv = value;
      else if ($sscanf(line, "cmp_noise_mv %f", value) == 1)
        cmp_noise_mv = value;
      else if ($sscanf(line, "dc_code %d", index) == 1)
        dc_code = index;
    end
    $fclose(file);
    for (int code = 0; code < 32; code++)
      if (margin_mv[code] > 1.0e8)
        $fatal(1, "params file %s has no margin_mv_c%0d", params_name, code);
    if (cmp_noise_mv < 0.0)
      $fatal(1, "params file %s has no cmp_noise_mv", params_name);

    // Take the lowest code with margin above zero
    expected_code = -1;
    for (int code = 31; code >= 0; code--)
      if (margin_mv[code] > 0.0)
        expected_code = code;
    $display("params %s: expected code %0d, dc_code %0d, comparator offset %0.2f mV",
             params_name, expected_code, dc_code, cmp_offset_mv);
  endtask

  // Reset at power-up
  // The falling edge at time 0 clears every flop before the model reads dac and trim.
  initial rst_n = 1'b0;

  // Reset the logic
  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_word);
  endtask

  // Start the bring-up and wait for its end
  // Records the cycle at which each state was first seen, bounded by limit.
  longint entered [0:7];

  longint started;

  task automatic start_bring_up(input logic [1:0] pattern);
    cal_decisions = 0;
    cm_decisions  = 0;
    decisions     = 0;
    for (int state = 0; state < 8; state++)
      entered[state] = -1;
    write_register(ADDR_CONTROL, control_word(1'b1, 1'b1, pattern, 1'b0));
    started = cycle;

    // Skip the status read on the edge that took the start
    @(negedge clk_word);
  endtask

  // Poll STATUS until the state reads one of two, bounded by limit cycles from the start
  task automatic wait_state(input logic [2:0] first, input logic [2:0] second, input int limit, output int taken);
    do begin
      @(negedge clk_word);
      taken = int'(cycle - started);
      if (entered[status_state] < 0)
        entered[status_state] = cycle;
    end while (status_state !== first && status_state !== second && taken < limit);
  endtask

  task automatic finish_bring_up(input int limit, output int taken);
    wait_state(STATE_READY, STATE_FAULT, limit, taken);
    check(taken < limit, $sformatf("bring-up did not end within %0d cycles", limit));
    $display("  bring-up ended in %0d cycles: state %0d, fault %0d, ready %0d, code %0d, dac %0d, en %0d, %0d calibration and %0d common-mode decisions",
             taken, status_state, status_fault, status_ready, status_found, dac, en, cal_decisions, cm_decisions);
  endtask

  task automatic bring_up(input int limit, input logic [1:0] pattern, output int taken);
    start_bring_up(pattern);
    finish_bring_up(limit, taken);
  endtask

  // Check the end of a bring-up that must reach ready with a code
  task automatic expect_ready(input int code, input string label);
    check(status_state == STATE_READY, $sformatf("%s: state %0d, not ready", label, status_state));
    check(status_ready === 1'b1, $sformatf("%s: ready bit low", label));
    check(status_fault == FAULT_NONE, $sformatf("%s: fault %0d", label, status_fault));
    check(status_found == code, $sformatf("%s: code found %0d, expected %0d", label, status_found, code));
    check(dac == code, $sformatf("%s: dac output %0d, expected %0d", label, dac, code));
    check(en === 1'b1, $sformatf("%s: en low when ready", label));
    check(cm_ok === 1'b1, $sformatf("%s: the model's cm_ok is low when ready", label));
    check(last_cmp_rise >= last_code_change + SETTLE_CYCLES * CYCLE_PS,
          $sformatf("%s: the cm_ok accepted was sampled %0.0f ns after the last code change", label,
                    (last_cmp_rise - last_code_change) / 1000.0));
  endtask

  // Check the end of a bring-up that must end in a fault
  task automatic expect_fault(input logic [2:0] code, input string label);
    check(status_state == STATE_FAULT, $sformatf("%s: state %0d, not fault", label, status_state));
    check(status_fault == code, $sformatf("%s: fault %0d, expected %0d", label, status_fault, code));
    check(status_ready === 1'b0, $sformatf("%s: ready high with a fault", label));
    @(negedge clk_word);
    check(en === 1'b0, $sformatf("%s: en high with a fault", label));
  endtask

  // Registers read back and the status is read-only
  task automatic check_registers();
    logic [31:0] value;
    logic [31:0] again;
    $display("case registers: read back, read-only status, trim and tap outputs");
    write_register(ADDR_CONTROL, control_word(1'b0, 1'b1, 2'd3, 1'b1));
    read_register(ADDR_CONTROL, value);
    check(value == 32'h1c, $sformatf("control reads %h, expected 1c (start reads 0)", value));
    write_register(ADDR_DAC, 32'h0000_011b);
    read_register(ADDR_DAC, value);
    check(value == 32'h11b, $sformatf("dac register reads %h, expected 11b", value));
    write_register(ADDR_WORD, 32'hfff5_a3c9);
    read_register(ADDR_WORD, value);
    check(value == 32'h5_a3c9, $sformatf("word register reads %h, expected 5a3c9", value));
    for (int code = 3; code >= 0; code--) begin
      write_register(ADDR_TRIM, 32'(code));
      read_register(ADDR_TRIM, value);
      check(value == 32'(code), $sformatf("trim register reads %h, expected %0d", value, code));
      @(negedge clk_word);
      check(trim == code, $sformatf("trim output %0d, expected %0d", trim, code));
    end
    for (int weight = 3; weight >= 0; weight--) begin
      write_tap(2'(weight), 1'b0, "idle");
      expect_tap_read(2'(weight), 2'(weight), "idle");
    end
    write_register(ADDR_TRIM, 32'hffff_ffff);
    read_register(ADDR_TRIM, value);
    check(value == 32'h333, $sformatf("trim register reads %h after all ones, expected 333", value));
    write_register(ADDR_TRIM, 32'd0);
    read_register(ADDR_STATUS, value);
    write_register(ADDR_STATUS, 32'hffff_ffff);
    read_register(ADDR_STATUS, again);
    check(value == again, $sformatf("status changed by a write, %h then %h", value, again));
    read_register(3'd7, value);
    check(value == 32'd0, $sformatf("unused address reads %h", value));
    check(en === 1'b0 && cmp_clk === 1'b0, "en or cmp_clk moved without a start");
    write_register(ADDR_CONTROL, control_word(1'b0, 1'b0, PATTERN_WORD, 1'b0));
    write_register(ADDR_DAC, 32'd16);
    write_register(ADDR_WORD, 32'd0);
  endtask

  // Receiver
  // Samples rx_diff once a UI at a fixed phase after each clk_word edge.
  int      phase_ps;
  bit      receiving;
  real     eye_low [0:UI_PS / 20 - 1];
  int      flip_at;
  int      received;

  task automatic sample_bit(input real level);
    bit_value = (level > 0.0);
    if (received == flip_at)
      bit_value = ~bit_value;
    #1 bit_clk = 1'b1;
    #(UI_PS / 2) bit_clk = 1'b0;
    #(UI_PS / 2 - 1);
    received++;
  endtask

  // Find the sampling phase
  // Takes the phase at which the smallest |rx_diff| over 400 bits of PRBS7 is largest,
  // judged with its neighbours 40 ps either side so that a phase next to a crossing or
  // to the model's update instant is not picked.
  task automatic find_phase();
    localparam int STEPS = UI_PS / 20;
    real best;
    real score;
    for (int step = 0; step < STEPS; step++)
      eye_low[step] = 1.0e9;
    @(posedge clk_word);
    for (int bit_number = 0; bit_number < 400; bit_number++) begin
      for (int step = 0; step < STEPS; step++) begin
        if ((rx_diff < 0.0 ? -rx_diff : rx_diff) < eye_low[step])
          eye_low[step] = rx_diff < 0.0 ? -rx_diff : rx_diff;
        #20;
      end
    end
    best = -1.0;
    for (int step = 0; step < STEPS; step++) begin
      score = eye_low[step];
      for (int offset = -2; offset <= 2; offset++)
        if (eye_low[(step + offset + STEPS) % STEPS] < score)
          score = eye_low[(step + offset + STEPS) % STEPS];
      if (score > best) begin
        best     = score;
        phase_ps = step * 20;
      end
    end
    $display("  sampling phase %0d ps after clk_word, smallest |rx_diff| %0.1f mV within 40 ps of it",
             phase_ps, best * 1000.0);
    check(best > 0.02, $sformatf("eye at the sampling phase only %0.1f mV", best * 1000.0));
  endtask

  // Check a run of PRBS bits through the channel
  task automatic check_prbs(input logic [1:0] pattern, input int wanted, input string label);
    int limit;
    write_register(ADDR_CONTROL, control_word(1'b1, 1'b0, pattern, 1'b0));
    repeat (40) @(posedge clk_word);
    bit_prbs31 = (pattern == PATTERN_PRBS31);
    bit_rst_n  = 1'b0;
    #1 bit_rst_n = 1'b1;
    received = 0;
    flip_at  = 5000;
    limit    = wanted + 1000;
    @(posedge clk_word);
    #(phase_ps);
    while (bit_checked < wanted && received < limit)
      sample_bit(rx_diff);
    $display("  %s: %0d bits received, %0d checked, %0d errors (one placed at bit %0d), locked %0d",
             label, received, bit_checked, bit_errors, flip_at, bit_locked);
    check(bit_locked === 1'b1, $sformatf("%s: checker not locked", label));
    check(bit_checked >= wanted, $sformatf("%s: only %0d bits checked", label, bit_checked));
    check(bit_errors == 1, $sformatf("%s: %0d errors, expected only the one placed", label, bit_errors));
    bits_checked += bit_checked;
  endtask

  // Cases

  task automatic case_bringup();
    int taken;
    check_registers();
    $display("case bringup: bias, training and the common-mode check to ready");
    check(expected_code > 0 && expected_code < 31, $sformatf("params give no usable expected code (%0d)", expected_code));
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "bringup");
    check(cal_decisions >= 7, $sformatf("bringup: only %0d calibration decisions", cal_decisions));
    check(cm_decisions >= 1, "bringup: no cmp_clk pulse in the common-mode check");
    watch_decisions = 0;
    repeat (2000) @(negedge clk_word);
    check(watch_decisions >= 2000 / (SETTLE_CYCLES + 20) && watch_decisions <= 2000 / SETTLE_CYCLES,
          $sformatf("bringup: %0d watch pulses in 2000 cycles of ready", watch_decisions));
    check(status_state == STATE_READY && status_cm_lost === 1'b0 && status_bias_lost === 1'b0,
          "bringup: ready lost, or a loss flagged, with both flags good");
  endtask

  task automatic case_prbs();
    int taken;
    $display("case prbs: bring-up, then PRBS7 and PRBS31 through the model channel");
    bring_up(20000, PATTERN_PRBS7, taken);
    expect_ready(expected_code, "prbs bring-up");
    repeat (100) @(posedge clk_word);
    find_phase();
    check_prbs(PATTERN_PRBS7, 100000, "PRBS7");
    check_prbs(PATTERN_PRBS31, 100000, "PRBS31");
  endtask

  task automatic case_nocal();
    int taken;
    $display("case nocal: no reference current, calibration must time out");
    bring_up(40000, PATTERN_WORD, taken);
    expect_fault(FAULT_CAL_TIMEOUT, "nocal");
    check(cal_decisions == DECISION_LIMIT,
          $sformatf("nocal: %0d decisions before the time-out, expected %0d", cal_decisions, DECISION_LIMIT));
    check(status_found == 0, $sformatf("nocal: code %0d, expected 0", status_found));
    if (status_state == STATE_FAULT && status_fault == FAULT_CAL_TIMEOUT)
      nocal_timeouts++;
  endtask

  task automatic case_chatter();
    int taken;
    $display("case chatter: decisions toggle, calibration must end unstable");
    bring_up(40000, PATTERN_WORD, taken);
    expect_fault(FAULT_UNSTABLE, "chatter");
  endtask

  // Random flips must end at the right code or unstable, never at a wrong code
  task automatic case_flips();
    int taken;
    $display("case flips: 10 %% random decision flips");
    bring_up(40000, PATTERN_WORD, taken);
    if (status_state == STATE_READY) begin
      $display("  flips: reached ready");
      expect_ready(expected_code, "flips");
    end else begin
      $display("  flips: ended in a fault");
      expect_fault(FAULT_UNSTABLE, "flips");
    end
  endtask

  // The crossing within the comparator's noise of a code
  // Either code beside the crossing may be kept, and its held VOD must lie inside
  // 320 to 380 mV. A code counts as within the noise up to five sigma from it.
  task automatic case_noisy();
    int  taken;
    int  upper;
    int  code;
    real reading [0:31];
    bit  allowed;
    $display("case noisy: the crossing within %0.2f mV rms of comparator noise of a code", cmp_noise_mv);
    upper = -1;
    for (code = 31; code >= 0; code--) begin
      if (vod_mv[code] < 0.0)
        $fatal(1, "params file %s has no vod_mv_c%0d", params_name, code);
      reading[code] = margin_mv[code] + cmp_offset_mv;
      if (reading[code] > 0.0)
        upper = code;
    end
    if (upper < 1 || upper > 30)
      $fatal(1, "params file %s puts the crossing at code %0d, not inside the DAC", params_name, upper);
    $display("  code %0d reads %0.2f mV and code %0d reads %0.2f mV, held VOD %0.1f, %0.1f and %0.1f mV at codes %0d to %0d",
             upper - 1, reading[upper - 1], upper, reading[upper], vod_mv[upper - 1], vod_mv[upper],
             vod_mv[upper + 1], upper - 1, upper + 1);
    bring_up(20000, PATTERN_WORD, taken);

    code    = status_found;
    allowed = (code == upper) ||
              (code == upper + 1 && reading[upper] < 5.0 * cmp_noise_mv) ||
              (code == upper - 1 && reading[upper - 1] > -5.0 * cmp_noise_mv);
    if (status_state != STATE_READY || status_fault != FAULT_NONE || !allowed ||
        vod_mv[code] < 320.0 || vod_mv[code] > 380.0) begin
      noisy_misses++;
      $display("  noisy: MISS, state %0d, fault %0d, code %0d reading %0.2f mV, held VOD %0.1f mV", status_state,
               status_fault, code, reading[code], vod_mv[code]);
    end else begin
      $display("  noisy: ready with code %0d reading %0.2f mV, held VOD %0.1f mV", code, reading[code], vod_mv[code]);
      check(dac == code, $sformatf("noisy: dac output %0d, code found %0d", dac, code));
      check(en === 1'b1, "noisy: en low when ready");
    end
  endtask

  task automatic case_dac_end();
    int taken;
    $display("case dac_end: every margin negative, the crossing lies beyond code 31");
    bring_up(40000, PATTERN_WORD, taken);
    expect_fault(FAULT_DAC_END, "dac_end");
    check(status_found == 31, $sformatf("dac_end: code %0d, expected 31", status_found));
  endtask

  // cm_ok settles only late after the last code change
  task automatic case_cm_late(input real late_ns);
    int      taken;
    realtime ready_time;
    $display("case cm_late: common mode in its window only %0.0f ns after the last code change", late_ns);
    bring_up(40000, PATTERN_WORD, taken);
    ready_time = $realtime;
    expect_ready(expected_code, "cm_late");
    check(ready_time - last_code_change >= late_ns * 1000.0,
          $sformatf("cm_late: ready %0.0f ns after the last code change", (ready_time - last_code_change) / 1000.0));
    check(cm_decisions >= 2, $sformatf("cm_late: %0d common-mode decisions", cm_decisions));
  endtask

  task automatic case_override();
    int taken;
    int code;
    code = (expected_code + 7) % 31;
    $display("case override: code %0d from the register, calibration skipped", code);
    write_register(ADDR_DAC, 32'h100 | 32'(code));
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(code, "override");
    check(cal_decisions == 0, $sformatf("override: %0d calibration decisions", cal_decisions));
    $display("  override cleared, restart from ready");
    write_register(ADDR_DAC, 32'(code));
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "restart");
  endtask

  task automatic case_bias_timeout();
    int taken;
    $display("case bias_timeout: bias_ok never rises");
    bring_up(20000, PATTERN_WORD, taken);
    expect_fault(FAULT_BIAS, "bias_timeout");
    check(entered[STATE_FAULT] - entered[STATE_BIAS] == BIAS_LIMIT,
          $sformatf("bias_timeout: fault %0d cycles after en, expected %0d",
                    entered[STATE_FAULT] - entered[STATE_BIAS], BIAS_LIMIT));
  endtask

  task automatic case_cm_timeout();
    int taken;
    $display("case cm_timeout: the common mode never reaches its window");
    bring_up(40000, PATTERN_WORD, taken);
    expect_fault(FAULT_CM, "cm_timeout");
    check(entered[STATE_FAULT] - entered[STATE_COMMON_MODE] == CM_LIMIT,
          $sformatf("cm_timeout: fault %0d cycles after the check began, expected %0d",
                    entered[STATE_FAULT] - entered[STATE_COMMON_MODE], CM_LIMIT));
  endtask

  // Check that a start took the weight held back during the search before it
  task automatic expect_applied_at_start(input logic [1:0] weight, input string label);
    check(tap === weight, $sformatf("%s: tap %0d after the start, expected %0d", label, tap, weight));
    check(tap_changed_at == search_started_at,
          $sformatf("%s: tap changed at %0.1f ns and the search started at %0.1f ns", label,
                    tap_changed_at / 1000.0, search_started_at / 1000.0));
  endtask

  // Check that ready, the code and the pins stay put for a while
  // Only the watch may pulse cmp_clk, at most once a settling time.
  task automatic expect_ready_held(input int cycles, input int found, input int code, input string label);
    int moved;
    moved = 0;
    decisions = 0;
    watch_decisions = 0;
    repeat (cycles) begin
      @(negedge clk_word);
      if (status_state !== STATE_READY || status_ready !== 1'b1 || status_found != found || dac != code
          || en !== 1'b1)
        moved++;
    end
    check(moved == 0, $sformatf("%s: ready, the code or en moved in %0d of %0d cycles", label, moved, cycles));
    check(decisions == watch_decisions && decisions <= cycles / SETTLE_CYCLES + 1,
          $sformatf("%s: %0d cmp_clk pulses in %0d cycles of ready, %0d of them the watch", label, decisions,
                    cycles, watch_decisions));
  endtask

  task automatic case_tap_ready();
    int         taken;
    int         changes;
    logic [1:0] weights [0:5] = '{2'd2, 2'd3, 2'd3, 2'd1, 2'd0, 2'd0};
    logic [1:0] applied;
    string      label;
    $display("case tap_ready: weights written in ready apply at once and move neither ready nor the code");
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "tap_ready bring-up");
    applied = 2'd0;
    foreach (weights[index]) begin
      label = $sformatf("ready, weight %0d over %0d", weights[index], applied);
      changes = tap_changes;
      write_tap(weights[index], 1'b0, label);
      check(tap_changes - changes == int'(weights[index] != applied),
            $sformatf("%s: tap changed %0d times", label, tap_changes - changes));
      expect_tap_read(weights[index], weights[index], label);
      expect_ready_held(200, expected_code, expected_code, label);
      applied = weights[index];
    end
    $display("  %0d weights written in ready, tap changed %0d times", $size(weights), tap_changes);
  endtask

  // One write in each searching state, each taken by the start after it
  task automatic case_tap_search();
    int         taken;
    int         changes;
    logic [2:0] states [0:3] = '{STATE_BIAS, STATE_TRACK, STATE_CONFIRM, STATE_COMMON_MODE};
    string      names [0:3] = '{"bias", "track", "confirm", "common mode"};
    logic [1:0] weights [0:3] = '{2'd1, 2'd2, 2'd3, 2'd0};
    logic [1:0] applied;
    string      label;
    $display("case tap_search: weights written during the search wait for the next start");
    applied = 2'd0;
    foreach (states[index]) begin
      label = $sformatf("weight %0d written in %s", weights[index], names[index]);
      $display("  %s", label);
      start_bring_up(PATTERN_WORD);
      if (index > 0)
        expect_applied_at_start(applied, $sformatf("start after the write in %s", names[index - 1]));
      wait_state(states[index], states[index], 20000, taken);
      check(status_state === states[index], $sformatf("%s: the state never read %0d", label, states[index]));
      changes = tap_changes;
      write_tap(weights[index], 1'b1, label);
      check(state_at_tap_write == states[index],
            $sformatf("%s: the write landed in state %0d", label, state_at_tap_write));
      expect_tap_read(weights[index], applied, $sformatf("%s, during the search", label));
      finish_bring_up(20000, taken);
      expect_ready(expected_code, label);
      check(tap_changes == changes, $sformatf("%s: tap changed %0d times before the next start", label,
                                              tap_changes - changes));
      expect_tap_read(weights[index], applied, $sformatf("%s, in ready", label));
      applied = weights[index];
    end

    // Take the last weight at a start
    start_bring_up(PATTERN_WORD);
    expect_applied_at_start(applied, "start after the write in common mode");
    finish_bring_up(20000, taken);
    expect_ready(expected_code, "last start");

    // Write the applied weight again during tracking
    label = $sformatf("weight %0d written again in track", applied);
    $display("  %s", label);
    start_bring_up(PATTERN_WORD);
    wait_state(STATE_TRACK, STATE_TRACK, 20000, taken);
    changes = tap_changes;
    write_tap(applied, 1'b1, label);
    check(state_at_tap_write == STATE_TRACK, $sformatf("%s: the write landed in state %0d", label, state_at_tap_write));
    expect_tap_read(applied, applied, label);
    finish_bring_up(20000, taken);
    expect_ready(expected_code, label);
    check(tap_changes == changes, $sformatf("%s: tap changed %0d times", label, tap_changes - changes));
  endtask

  // A write held during a search that faults, then one in fault
  task automatic case_tap_fault();
    int taken;
    $display("case tap_fault: a weight held through a failed search, then one written in fault");
    start_bring_up(PATTERN_WORD);
    wait_state(STATE_TRACK, STATE_TRACK, 20000, taken);
    write_tap(2'd2, 1'b1, "weight 2 written in track");
    check(state_at_tap_write == STATE_TRACK, $sformatf("the write landed in state %0d", state_at_tap_write));
    finish_bring_up(40000, taken);
    expect_fault(FAULT_CAL_TIMEOUT, "tap_fault");
    expect_tap_read(2'd2, 2'd0, "fault with weight 2 held");
    write_tap(2'd3, 1'b0, "weight 3 written in fault");
    expect_tap_read(2'd3, 2'd3, "fault after weight 3");
    check(en === 1'b0, "tap_fault: en rose on a weight written in fault");
  endtask

  // Count the cycles on which the pins carry a code they must not take
  int avoided_code = -1;
  int avoided_seen;

  always @(negedge clk_word)
    if (avoided_code >= 0 && dac == avoided_code)
      avoided_seen++;

  // Clear enable and write enable with start gap cycles later
  task automatic toggle_enable(input int gap);
    cal_decisions = 0;
    cm_decisions  = 0;
    decisions     = 0;
    for (int state = 0; state < 8; state++)
      entered[state] = -1;
    @(negedge clk_word);
    reg_addr  = ADDR_CONTROL;
    reg_wdata = control_word(1'b0, 1'b0, PATTERN_WORD, 1'b0);
    reg_we    = 1'b1;
    for (int step = 1; step < gap; step++) begin
      @(negedge clk_word);
      reg_we = 1'b0;
    end
    @(negedge clk_word);
    reg_wdata = control_word(1'b1, 1'b1, PATTERN_WORD, 1'b0);
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we   = 1'b0;
    reg_addr = ADDR_STATUS;
    started  = cycle;
    @(negedge clk_word);
  endtask

  // Hold bias_ok low at the logic for a while
  task automatic drop_bias(input int cycles);
    @(negedge clk_word);
    bias_drop = 1'b1;
    repeat (cycles) @(negedge clk_word);
    bias_drop = 1'b0;
  endtask

  // Wait for the state to read fault, bounded by limit cycles
  task automatic wait_fault(input int limit, output int taken);
    taken = 0;
    do begin
      @(negedge clk_word);
      taken++;
    end while (status_state !== STATE_FAULT && taken < limit);
  endtask

  // Write CONTROL with enable and clear_lost set
  task automatic clear_lost();
    write_register(ADDR_CONTROL, control_word(1'b1, 1'b0, PATTERN_WORD, 1'b0) | 32'h40);
    repeat (2) @(negedge clk_word);
    check(status_bias_lost === 1'b0 && status_cm_lost === 1'b0,
          $sformatf("loss flags %0d %0d after the clear", status_bias_lost, status_cm_lost));
  endtask

  // Bring up on the override code, with no calibration decision
  task automatic expect_override_bring_up(input int code, input string label);
    int taken;
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(code, label);
    check(cal_decisions == 0, $sformatf("%s: %0d calibration decisions", label, cal_decisions));
  endtask

  // Overrides written in every state
  task automatic case_override_states();
    int          taken;
    int          code;
    logic [31:0] value;
    logic [2:0]  states [0:3] = '{STATE_BIAS, STATE_TRACK, STATE_CONFIRM, STATE_COMMON_MODE};
    string       names [0:3] = '{"bias", "track", "confirm", "common mode"};
    string       label;

    // Pick a code that the search from 16 never visits
    code = (expected_code > 16) ? 3 : 29;
    $display("case override_states: override to code %0d written in each state", code);

    label = "override written in idle";
    $display("  %s", label);
    write_register(ADDR_DAC, 32'h100 | 32'(code));
    @(negedge clk_word);
    check(dac == code && en === 1'b0 && status_state == STATE_IDLE,
          $sformatf("%s: dac %0d, en %0d, state %0d", label, dac, en, status_state));
    expect_override_bring_up(code, "bring-up after the override in idle");
    write_register(ADDR_DAC, 32'(code));
    expect_ready_held(200, code, code, "override cleared in ready after an override bring-up");
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "trained bring-up");

    foreach (states[index]) begin
      label = $sformatf("override written in %s", names[index]);
      $display("  %s", label);
      start_bring_up(PATTERN_WORD);
      wait_state(states[index], states[index], 20000, taken);
      check(status_state === states[index], $sformatf("%s: the state never read %0d", label, states[index]));
      avoided_code = code;
      avoided_seen = 0;
      write_register(ADDR_DAC, 32'h100 | 32'(code));
      finish_bring_up(20000, taken);
      expect_ready(expected_code, label);
      check(avoided_seen == 0, $sformatf("%s: the pins took the override code on %0d cycles of the search", label,
                                         avoided_seen));
      avoided_code = -1;
      read_register(ADDR_DAC, value);
      check(value == (32'h100 | 32'(code)), $sformatf("%s: DAC reads %h", label, value));
      expect_override_bring_up(code, $sformatf("start after the %s", label));
      write_register(ADDR_DAC, 32'(code));
      bring_up(20000, PATTERN_WORD, taken);
      expect_ready(expected_code, $sformatf("start after the override was cleared, %s", names[index]));
    end

    label = "override written in ready";
    $display("  %s", label);
    write_register(ADDR_DAC, 32'h100 | 32'(code));
    @(negedge clk_word);
    check(dac == code, $sformatf("%s: dac %0d", label, dac));
    expect_ready_held(1000, expected_code, code, label);
    write_register(ADDR_DAC, 32'(code));
    @(negedge clk_word);
    check(dac == expected_code, $sformatf("override cleared in ready: dac %0d, expected the trained %0d", dac,
                                          expected_code));
    expect_ready_held(1000, expected_code, expected_code, "override cleared in ready");
    check(status_cm_lost === 1'b0, "override in ready: common mode flagged lost");

    label = "override written in fault";
    $display("  %s", label);
    drop_bias(20);
    check(status_state == STATE_FAULT && status_fault == FAULT_BIAS_LOST,
          $sformatf("%s: state %0d, fault %0d after the bias loss", label, status_state, status_fault));
    write_register(ADDR_DAC, 32'h100 | 32'(code));
    @(negedge clk_word);
    check(dac == code && en === 1'b0 && status_state == STATE_FAULT && status_fault == FAULT_BIAS_LOST
          && status_found == expected_code,
          $sformatf("%s: dac %0d, en %0d, state %0d, fault %0d, code %0d", label, dac, en, status_state,
                    status_fault, status_found));
    expect_override_bring_up(code, "start after the override in fault");
    write_register(ADDR_DAC, 32'd16);
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "start after the override was cleared, fault");
  endtask

  // Check that a start written during the search leaves it running
  task automatic expect_start_ignored(input string name);
    realtime began;
    began = search_started_at;
    write_register(ADDR_CONTROL, control_word(1'b1, 1'b1, PATTERN_WORD, 1'b0));
    repeat (2) @(negedge clk_word);
    check(search_started_at == began && en === 1'b1 && dut.state != STATE_IDLE && dut.state != STATE_FAULT,
          $sformatf("start written in %s: the search restarted or stopped, state %0d", name, dut.state));
  endtask

  // Enable cleared and set again with start, one to three cycles apart, in each state
  task automatic case_enable_toggle();
    int         taken;
    int         waits;
    logic [2:0] states [0:6] = '{STATE_IDLE, STATE_BIAS, STATE_TRACK, STATE_CONFIRM, STATE_COMMON_MODE,
                                 STATE_READY, STATE_FAULT};
    string      names [0:6] = '{"idle", "bias", "track", "confirm", "common mode", "ready", "fault"};
    string      label;
    $display("case enable_toggle: enable cleared and set with start within the synchroniser depth");
    foreach (states[index]) begin
      for (int gap = 1; gap <= 3; gap++) begin
        label = $sformatf("toggle in %s, %0d cycles apart", names[index], gap);
        $display("  %s", label);

        // Reach the state
        if (states[index] == STATE_IDLE) begin
          write_register(ADDR_CONTROL, control_word(1'b0, 1'b0, PATTERN_WORD, 1'b0));
          repeat (2) @(negedge clk_word);
        end else begin
          start_bring_up(PATTERN_WORD);
          if (states[index] == STATE_FAULT) begin
            finish_bring_up(20000, taken);
            drop_bias(20);
          end else begin
            wait_state(states[index], states[index], 20000, taken);
          end
        end
        check(status_state === states[index], $sformatf("%s: the state reads %0d", label, status_state));

        // Write start alone during the search once
        if (gap == 1 && states[index] != STATE_IDLE && states[index] != STATE_READY && states[index] != STATE_FAULT)
          expect_start_ignored(names[index]);

        waits = bias_waits;
        toggle_enable(gap);
        finish_bring_up(20000, taken);
        expect_ready(expected_code, label);
        check(bias_waits == waits + 1, $sformatf("%s: %0d bias waits ended", label, bias_waits - waits));
      end
    end
    clear_lost();
  endtask

  // Check a loss fault raised from ready: its code and flag, ready low, the code kept and en low a cycle on
  task automatic expect_loss_fault(input logic [2:0] code, input logic flag, input string label);
    check(status_fault == code && status_ready === 1'b0 && flag === 1'b1 && status_found == expected_code,
          $sformatf("%s: fault %0d, ready %0d, flag %0d, code %0d", label, status_fault, status_ready, flag,
                    status_found));
    @(negedge clk_word);
    check(en === 1'b0, {label, ": en high in fault"});
  endtask

  // bias_ok lost after ready and during the search
  task automatic case_bias_lost();
    int         taken;
    logic [2:0] states [0:2] = '{STATE_TRACK, STATE_CONFIRM, STATE_COMMON_MODE};
    string      names [0:2] = '{"track", "confirm", "common mode"};
    $display("case bias_lost: bias_ok low for 100 cycles");
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "bias_lost bring-up");
    @(negedge clk_word);
    bias_drop = 1'b1;
    wait_fault(100, taken);
    $display("  ready: fault read %0d cycles after bias_ok fell", taken);
    check(taken <= 5, $sformatf("bias lost in ready: fault read %0d cycles after bias_ok fell", taken));
    expect_loss_fault(FAULT_BIAS_LOST, status_bias_lost, "bias lost in ready");
    repeat (100 - taken) @(negedge clk_word);
    bias_drop = 1'b0;
    repeat (50) @(negedge clk_word);
    check(status_state == STATE_FAULT && status_fault == FAULT_BIAS_LOST && status_bias_lost === 1'b1,
          "bias lost in ready: fault or flag gone once bias_ok returned");

    // Restart with the flag held
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "start after the bias loss");
    check(status_bias_lost === 1'b1, "the bias loss flag was cleared by a start");
    clear_lost();
    expect_ready_held(200, expected_code, expected_code, "after the clear");

    foreach (states[index]) begin
      $display("  bias_ok lost in %s", names[index]);
      start_bring_up(PATTERN_WORD);
      wait_state(states[index], states[index], 20000, taken);
      @(negedge clk_word);
      bias_drop = 1'b1;
      wait_fault(100, taken);
      check(taken <= 5 && status_fault == FAULT_BIAS_LOST && status_bias_lost === 1'b1,
            $sformatf("bias lost in %s: fault %0d read %0d cycles after, flag %0d", names[index], status_fault,
                      taken, status_bias_lost));
      repeat (100 - taken) @(negedge clk_word);
      bias_drop = 1'b0;
      check(en === 1'b0 && status_ready === 1'b0, $sformatf("bias lost in %s: en %0d, ready %0d", names[index], en,
                                                            status_ready));
      clear_lost();
    end
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "start after the last loss");
  endtask

  // cm_ok out of its window after ready, shorter and longer than the time-out
  task automatic case_cm_lost();
    int taken;
    int dropped;
    $display("case cm_lost: cm_ok low for 1000 cycles, then for longer than the common-mode time-out");
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "cm_lost bring-up");
    repeat (SETTLE_CYCLES * 2) @(negedge clk_word);

    // Lose it for less than the time-out
    cm_drop = 1'b1;
    dropped = 0;
    repeat (1000) begin
      @(negedge clk_word);
      if (status_state !== STATE_READY || en !== 1'b1)
        dropped++;
    end
    cm_drop = 1'b0;
    check(dropped == 0, $sformatf("short cm loss: ready or en low on %0d cycles", dropped));
    check(status_cm_lost === 1'b1 && status_fault == FAULT_NONE,
          $sformatf("short cm loss: flag %0d, fault %0d", status_cm_lost, status_fault));
    expect_ready_held(1000, expected_code, expected_code, "after the short cm loss");
    check(status_cm_lost === 1'b1, "the cm loss flag cleared itself");
    clear_lost();

    // Lose it for longer
    @(negedge clk_word);
    cm_drop = 1'b1;
    wait_fault(CM_LIMIT + 1000, taken);
    $display("  long cm loss: fault read %0d cycles after cm_ok fell", taken);
    check(taken >= CM_LIMIT - SETTLE_CYCLES - 20 && taken <= CM_LIMIT + 10,
          $sformatf("long cm loss: fault %0d cycles after cm_ok fell, time-out %0d", taken, CM_LIMIT));
    expect_loss_fault(FAULT_CM_LOST, status_cm_lost, "long cm loss");
    cm_drop = 1'b0;
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "start after the cm loss");
    check(status_cm_lost === 1'b1, "the cm loss flag was cleared by a start");
    clear_lost();
  endtask

  // Train with cmp_clk late by its output budget and the decision late to the limit
  task automatic case_latency(input int beyond_ps);
    int  taken;
    real total_ps;
    bring_up(20000, PATTERN_WORD, taken);
    expect_ready(expected_code, "latency, model comparator alone");
    $display("  model comparator decides %0.0f ps after cmp_clk, limit %0d ps", model_decision_ps, LATENCY_LIMIT_PS);
    check(model_decision_ps > 0.0 && model_decision_ps <= LATENCY_LIMIT_PS,
          $sformatf("model comparator decides %0.0f ps after cmp_clk, limit %0d ps", model_decision_ps,
                    LATENCY_LIMIT_PS));

    write_register(ADDR_CONTROL, control_word(1'b0, 1'b0, PATTERN_WORD, 1'b0));
    repeat (20) @(negedge clk_word);
    cmp_clk_late_ps   = CMP_CLK_BUDGET_PS;
    decision_added_ps = LATENCY_LIMIT_PS + beyond_ps - int'(model_decision_ps);
    total_ps = model_decision_ps + decision_added_ps;
    $display("  cmp_clk %0d ps late at the slice, decision %0.0f ps after it", cmp_clk_late_ps, total_ps);
    bring_up(40000, PATTERN_WORD, taken);
  endtask

  task automatic case_latency_inside();
    $display("case latency: decision 100 ps inside the limit");
    case_latency(-100);
    expect_ready(expected_code, "latency inside the limit");
  endtask

  task automatic case_latency_beyond();
    int taken;
    $display("case latency_beyond: decision read past the sampling edge");
    case_latency(8000 - CMP_CLK_BUDGET_PS - LATENCY_LIMIT_PS + 500);
    expect_fault(FAULT_UNSTABLE, "latency beyond the sampling edge");
  endtask

  // Bound the whole run
  localparam longint RUN_LIMIT_PS = 400_000_000;

  initial begin
    #(RUN_LIMIT_PS);
    failures++;
    $display("FAIL: run limit of %0d ns reached", RUN_LIMIT_PS / 1000);
    $display("RESULT %s checks %0d failures %0d nocal_timeouts %0d bits_checked %0d noisy_misses %0d", case_name,
             checks, failures, nocal_timeouts, bits_checked, noisy_misses);
    $finish;
  end

  initial begin
    real late_ns;
    cycle          = 0;
    checks         = 0;
    failures       = 0;
    nocal_timeouts = 0;
    noisy_misses   = 0;
    bits_checked   = 0;
    shown          = 0;
    trace_file     = 0;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "bringup";
    if (!$value$plusargs("params=%s", params_name))
      $fatal(1, "no +params=FILE");
    if (!$value$plusargs("cm_late_ns=%f", late_ns))
      late_ns = 0.0;
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0)
        $fatal(1, "cannot open trace file %s", trace_name);
      $fwrite(trace_file, "# cycle code cmp_out state\n");
    end
    read_params();
    reset_logic();

    if (case_name == "bringup")
      case_bringup();
    else if (case_name == "prbs")
      case_prbs();
    else if (case_name == "nocal")
      case_nocal();
    else if (case_name == "chatter")
      case_chatter();
    else if (case_name == "flips")
      case_flips();
    else if (case_name == "noisy")
      case_noisy();
    else if (case_name == "dac_end")
      case_dac_end();
    else if (case_name == "cm_late")
      case_cm_late(late_ns);
    else if (case_name == "override")
      case_override();
    else if (case_name == "bias_timeout")
      case_bias_timeout();
    else if (case_name == "cm_timeout")
      case_cm_timeout();
    else if (case_name == "tap_ready")
      case_tap_ready();
    else if (case_name == "tap_search")
      case_tap_search();
    else if (case_name == "tap_fault")
      case_tap_fault();
    else if (case_name == "override_states")
      case_override_states();
    else if (case_name == "enable_toggle")
      case_enable_toggle();
    else if (case_name == "bias_lost")
      case_bias_lost();
    else if (case_name == "cm_lost")
      case_cm_lost();
    else if (case_name == "latency")
      case_latency_inside();
    else if (case_name == "latency_beyond")
      case_latency_beyond();
    else
      $fatal(1, "unknown case %s", case_name);

    // Check the status against the pins and the model's comparator against the limit
    $display("  STATUS read the DAC pins on %0d cycles, %0d disagreed; the model comparator decided %0.0f ps after cmp_clk",
             dac_compared, dac_disagreed, model_decision_ps);
    check(dac_compared > 0, "STATUS never compared with the DAC pins");
    check(model_decision_ps <= LATENCY_LIMIT_PS,
          $sformatf("model comparator decides %0.0f ps after cmp_clk, limit %0d ps", model_decision_ps, LATENCY_LIMIT_PS));

    if (trace_file != 0) begin
      $fwrite(trace_file, "# end at cycle %0d: state %0d, fault %0d, ready %0d, code %0d\n", cycle, status_state,
              status_fault, status_ready, status_found);
      $fclose(trace_file);
    end
    $display("RESULT %s checks %0d failures %0d nocal_timeouts %0d bits_checked %0d noisy_misses %0d", case_name,
             checks, failures, nocal_timeouts, bits_checked, noisy_misses);
    $finish;
  end

endmodule
