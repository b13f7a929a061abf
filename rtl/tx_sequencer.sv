// Bring-up sequencer

module tx_sequencer #(
  parameter int BIAS_LIMIT     = 4096,
  parameter int CM_LIMIT       = 4096,
  parameter int SETTLE_CYCLES  = 128,
  parameter int DECISION_LIMIT = 64,
  parameter int START_CODE     = 16
) (
  input  logic       clk_word,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       override,
  input  logic [4:0] override_code,
  input  logic       bias_ok,
  input  logic       cmp_out,
  input  logic       cm_ok,
  input  logic       clear_lost,
  output logic       en,
  output logic [4:0] dac,
  output logic [4:0] dac_next,
  output logic       cmp_clk,
  output logic [2:0] state,
  output logic [2:0] fault,
  output logic       ready,
  output logic [4:0] found,
  output logic       searching,
  output logic       starting,
  output logic       bias_lost,
  output logic       cm_lost
);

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

  localparam logic [4:0] CODE_TOP = 5'd31;

  localparam logic [1:0] PHASE_LOWER = 2'd0;
  localparam logic [1:0] PHASE_UPPER = 2'd1;
  localparam logic [1:0] PHASE_BELOW = 2'd2;
  localparam logic [1:0] PHASE_ABOVE = 2'd3;

  localparam logic [3:0] ACT_NONE       = 4'd0;
  localparam logic [3:0] ACT_UPPER      = 4'd1;
  localparam logic [3:0] ACT_ABOVE      = 4'd2;
  localparam logic [3:0] ACT_BELOW      = 4'd3;
  localparam logic [3:0] ACT_ACCEPT     = 4'd4;
  localparam logic [3:0] ACT_RETRACK    = 4'd5;
  localparam logic [3:0] ACT_UNSTABLE   = 4'd6;
  localparam logic [3:0] ACT_END_TOP    = 4'd7;
  localparam logic [3:0] ACT_END_BOTTOM = 4'd8;

  // Sequence state
  logic [2:0]  state_next;
  logic [2:0]  fault_next;
  logic [4:0]  found_next;
  logic [4:0]  code;
  logic [4:0]  code_next;
  logic [4:0]  bracket;
  logic [4:0]  bracket_next;
  logic [12:0] timer;
  logic [12:0] timer_next;
  logic [6:0]  decisions;
  logic [6:0]  decisions_next;
  logic        first_reading;
  logic        first_reading_next;
  logic        have_first;
  logic        have_first_next;
  logic [1:0]  phase;
  logic [1:0]  phase_next;
  logic [3:0]  readings;
  logic [3:0]  readings_next;
  logic [3:0]  ones;
  logic [3:0]  ones_next;
  logic        counted;
  logic        counted_next;
  logic        code_read;
  logic        value_here;
  logic        split_here;
  logic        judged;
  logic        judged_next;
  logic        value_read;
  logic        value_read_next;
  logic        split_read;
  logic        split_read_next;
  logic        value_lower;
  logic        value_lower_next;
  logic        split_lower;
  logic        split_lower_next;
  logic [4:0]  kept;
  logic [4:0]  kept_next;
  logic [3:0]  action;
  logic [3:0]  action_next;
  logic        accept;
  logic        reject;
  logic        failed_once;
  logic        failed_once_next;
  logic        en_next;
  logic        bias_lost_next;
  logic        cm_lost_next;

  // Decision pulses
  logic [7:0]  settle;
  logic        settled;
  logic        restart_settle;
  logic        moved;
  logic        dac_moved;
  logic        en_last;
  logic        decide;
  logic        checking_cm;
  logic        watching;
  logic        pulsing;
  logic        pulse_busy;
  logic [2:0]  pulse_step;
  logic        pulse_clean;
  logic        pulse_done;
  logic        en_falls;
  logic        decided;
  logic        reading;
  logic        cm_reading;

  // Decision flags
  logic        code_bottom;
  logic        code_top;
  logic        last_decision;

  assign settled     = (settle == 8'(SETTLE_CYCLES));
  assign pulse_done  = pulse_busy && (pulse_step == 3'd7);
  assign decide      = (state == STATE_TRACK) || (state == STATE_CONFIRM) || (state == STATE_COMMON_MODE);
  assign checking_cm = (state == STATE_COMMON_MODE);
  assign watching    = (state == STATE_READY);
  assign pulsing     = decide || watching;
  assign ready       = watching;
  assign searching   = (state == STATE_BIAS) || decide;

  // Choose the next state
  always_comb begin
    state_next         = state;
    fault_next         = fault;
    found_next         = found;
    code_next          = code;
    bracket_next       = bracket;
    timer_next         = timer;
    decisions_next     = decisions;
    first_reading_next = first_reading;
    have_first_next    = have_first;
    phase_next         = phase;
    readings_next      = readings;
    ones_next          = ones;
    value_lower_next   = value_lower;
    split_lower_next   = split_lower;
    kept_next          = kept;
    counted_next       = 1'b0;
    judged_next        = 1'b0;
    value_read_next    = value_read;
    split_read_next    = split_read;
    action_next        = ACT_NONE;
    accept             = 1'b0;
    reject             = 1'b0;
    failed_once_next   = failed_once;
    bias_lost_next     = bias_lost && !clear_lost;
    cm_lost_next       = cm_lost && !clear_lost;
    starting           = 1'b0;

    case (state)
      // Take bias_ok only once en is high, which waits for a low reading first
      STATE_BIAS: begin
        timer_next = timer + 13'd1;
        if (en && bias_ok) begin
          timer_next = '0;
          if (override) begin
            found_next = override_code;
            code_next  = override_code;
            state_next = STATE_COMMON_MODE;
          end else begin
            code_next       = 5'(START_CODE);
            decisions_next  = '0;
            have_first_next = 1'b0;
            state_next      = STATE_TRACK;
          end
        end else if (timer == 13'(BIAS_LIMIT - 1)) begin
          fault_next = FAULT_BIAS;
          state_next = STATE_FAULT;
        end
      end

      // Track one LSB per decision until the reading changes
      STATE_TRACK: begin
        if (decided) begin
          decisions_next = decisions + 7'd1;
          if (have_first && reading != first_reading) begin
            bracket_next  = reading ? code - 5'd1 : code;
            code_next     = reading ? code - 5'd1 : code;
            phase_next    = PHASE_LOWER;
            readings_next = '0;
            ones_next     = '0;
            state_next    = STATE_CONFIRM;
          end else begin
            first_reading_next = reading;
            have_first_next    = 1'b1;
            if (reading && !code_bottom)
              code_next = code - 5'd1;
            else if (!reading && !code_top)
              code_next = code + 5'd1;
            if (last_decision) begin
              found_next = code;
              code_next  = code;
              fault_next = (!reading && code_top) ? FAULT_DAC_END : FAULT_CAL_TIMEOUT;
              state_next = STATE_FAULT;
            end
          end
        end
      end

      // Confirm the bracket by the majority at each of its codes
      // A code is read three times, and six more times where the three split, so that
      // a lone wrong decision can't decide it. Comparator noise can split or turn the
      // readings only at a code within the noise of the crossing, and then every other
      // code reads settled. So where both bracket codes read alike, the code beyond the
      // one that disagrees must read settled the other way, and two split codes fail.
      // The code kept is the lowest whose majority reads 1, and either code beside the
      // crossing holds the swing. Each step takes a cycle of its own: a decision is
      // counted, its code's readings are summed up, they are judged, and the judgement
      // is carried out, which keeps the count, its compares and the judgement off the
      // paths into the code and the state.
      STATE_CONFIRM: begin
        if (decided) begin
          ones_next     = ones + 4'(reading);
          readings_next = readings + 4'd1;
          counted_next  = 1'b1;
        end

        if (counted && code_read) begin
          ones_next       = '0;
          readings_next   = '0;
          judged_next     = 1'b1;
          value_read_next = value_here;
          split_read_next = split_here;
        end

        // Judge the readings, down to the state that follows
        if (judged) begin
          case (phase)
            PHASE_LOWER:
              action_next = ACT_UPPER;
            PHASE_UPPER:
              if (split_lower && split_read)
                reject = 1'b1;
              else if (!value_lower && value_read)
                accept = 1'b1;
              else if (!value_lower && !value_read && !split_lower)
                action_next = code_top ? ACT_END_TOP : ACT_ABOVE;
              else if (value_lower && value_read && !split_read)
                action_next = (bracket == 5'd0) ? ACT_END_BOTTOM : ACT_BELOW;
              else
                reject = 1'b1;
            PHASE_BELOW: begin
              accept = !split_read && !value_read;
              reject = !accept;
            end
            default: begin
              accept = !split_read && value_read;
              reject = !accept;
            end
          endcase

          // Only the upper code or the one beyond it can be the top code
          if (accept)
            action_next = (code_top && phase != PHASE_BELOW) ? ACT_END_TOP : ACT_ACCEPT;
          else if (reject)
            action_next = failed_once ? ACT_UNSTABLE : ACT_RETRACK;
        end

        // Carry out the judgement
        // The kept code is set on entering each phase after the first.
        case (action)
          ACT_UPPER: begin
            value_lower_next = value_read;
            split_lower_next = split_read;
            phase_next       = PHASE_UPPER;
            kept_next        = bracket + 5'd1;
            code_next        = bracket + 5'd1;
          end
          ACT_ABOVE: begin
            phase_next = PHASE_ABOVE;
            kept_next  = bracket + 5'd2;
            code_next  = bracket + 5'd2;
          end
          ACT_BELOW: begin
            phase_next = PHASE_BELOW;
            kept_next  = bracket;
            code_next  = bracket - 5'd1;
          end
          ACT_ACCEPT: begin
            found_next = kept;
            code_next  = kept;
            timer_next = '0;
            state_next = STATE_COMMON_MODE;
          end
          ACT_RETRACK: begin
            failed_once_next = 1'b1;
            code_next        = bracket;
            decisions_next   = '0;
            have_first_next  = 1'b0;
            state_next       = STATE_TRACK;
          end
          ACT_UNSTABLE: begin
            found_next = code;
            fault_next = FAULT_UNSTABLE;
            state_next = STATE_FAULT;
          end
          ACT_END_TOP, ACT_END_BOTTOM: begin
            found_next = (action == ACT_END_TOP) ? CODE_TOP : 5'd0;
            code_next  = (action == ACT_END_TOP) ? CODE_TOP : 5'd0;
            fault_next = FAULT_DAC_END;
            state_next = STATE_FAULT;
          end
          default: ;
        endcase
      end

      // Accept only cm_ok sampled on an edge after the code has settled
      STATE_COMMON_MODE: begin
        timer_next = timer + 13'd1;
        if (decided && cm_reading) begin
          timer_next = '0;
          state_next = STATE_READY;
        end else if (timer == 13'(CM_LIMIT - 1)) begin
          fault_next = FAULT_CM;
          state_next = STATE_FAULT;
        end
      end

      // Watch cm_ok in ready, and fault only on a loss longer than the common-mode time-out
      STATE_READY: begin
        timer_next = timer + 13'd1;
        if (decided && cm_reading) begin
          timer_next = '0;
        end else if (timer == 13'(CM_LIMIT - 1)) begin
          fault_next = FAULT_CM_LOST;
          state_next = STATE_FAULT;
        end
        if (decided && !cm_reading)
          cm_lost_next = 1'b1;
      end

      default: ;
    endcase

    // Fault at once on a loss of bias after the bias wait
    if (!bias_ok && (decide || watching)) begin
      bias_lost_next = 1'b1;
      fault_next     = FAULT_BIAS_LOST;
      state_next     = STATE_FAULT;
    end

    // Start or stop on the control bits
    if (!enable) begin
      state_next = STATE_IDLE;
    end else if (start && (state == STATE_IDLE || state == STATE_READY || state == STATE_FAULT)) begin
      starting         = 1'b1;
      state_next       = STATE_BIAS;
      fault_next       = FAULT_NONE;
      found_next       = '0;
      timer_next       = '0;
      failed_once_next = 1'b0;
    end

    // Hold en low in bias until bias_ok reads low
    // A bias_ok from before en fell can still sit in the synchroniser. Once it
    // reads low with en low, any later high reading comes from the new bias.
    en_next = (state_next != STATE_IDLE) && (state_next != STATE_FAULT) && (en || !bias_ok);
  end

  // Judge the readings counted at the code under confirmation
  // Three that agree settle a code. A split code takes nine, and its majority decides,
  // except beyond the bracket, where a code must read settled.
  assign split_here = (readings == 4'd9) || (ones != 4'd0 && ones != 4'd3);
  assign value_here = (readings == 4'd3) ? (ones == 4'd3) : (ones >= 4'd5);
  assign code_read  = (readings == 4'd9) ||
                      (readings == 4'd3 && (!split_here || phase == PHASE_BELOW || phase == PHASE_ABOVE));

  // Drive the DAC from the registered code
  // dac follows code a cycle late, which keeps the next-state logic off its path.
  // The override and its code change only outside a search.
  assign dac_next = override ? override_code : code;

  // Wait the full settling time before every calibration decision, not only after
  // a code change, so that no decision sees sense nodes still disturbed by the one
  // before. The common-mode check pulses once a period once the code has settled,
  // and the watch in ready once a settling time from the accepted check on, to keep
  // comparator kickback rare.
  // A move of dac or en is seen from their registered copies a cycle late, which
  // keeps the next-state logic out of the settle and pulse paths. That cycle still
  // holds off a pulse and spoils the pulse in flight. The count is held at zero
  // in every state that takes no decision, so the code set on entering tracking
  // cannot meet a count that ran on through the bias wait.
  assign moved          = dac_moved || (en != en_last);
  assign restart_settle = moved || !pulsing || (pulse_done && !checking_cm) || (checking_cm && decided && cm_reading);

  // No pulse starts on a cycle that drops en: a cleared enable, a lost bias, or the
  // common-mode time-out in the check or in ready. cmp_clk would rise as en falls.
  assign en_falls = !enable || !bias_ok || (timer == 13'(CM_LIMIT - 1));

  // Register the sequence
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      state         <= STATE_IDLE;
      fault         <= FAULT_NONE;
      found         <= '0;
      code          <= 5'(START_CODE);
      bracket       <= '0;
      timer         <= '0;
      decisions     <= '0;
      first_reading <= 1'b0;
      have_first    <= 1'b0;
      phase         <= PHASE_LOWER;
      readings      <= '0;
      ones          <= '0;
      value_lower   <= 1'b0;
      split_lower   <= 1'b0;
      kept          <= '0;
      counted       <= 1'b0;
      action        <= ACT_NONE;
      judged        <= 1'b0;
      value_read    <= 1'b0;
      split_read    <= 1'b0;
      failed_once   <= 1'b0;
      en            <= 1'b0;
      dac           <= 5'(START_CODE);
      bias_lost     <= 1'b0;
      cm_lost       <= 1'b0;
    end else begin
      state         <= state_next;
      fault         <= fault_next;
      found         <= found_next;
      code          <= code_next;
      bracket       <= bracket_next;
      timer         <= timer_next;
      decisions     <= decisions_next;
      first_reading <= first_reading_next;
      have_first    <= have_first_next;
      phase         <= phase_next;
      readings      <= readings_next;
      ones          <= ones_next;
      value_lower   <= value_lower_next;
      split_lower   <= split_lower_next;
      kept          <= kept_next;
      counted       <= counted_next;
      action        <= action_next;
      judged        <= judged_next;
      value_read    <= value_read_next;
      split_read    <= split_read_next;
      failed_once   <= failed_once_next;
      en            <= en_next;
      dac           <= dac_next;
      bias_lost     <= bias_lost_next;
      cm_lost       <= cm_lost_next;
    end
  end

  // Register the decision flags
  // They lag code and decisions by a cycle. Each is read only on a decision,
  // which comes a full settling time after either last changed. dac_moved is
  // high in the cycle after dac changed.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      dac_moved     <= 1'b0;
      en_last       <= 1'b0;
      code_bottom   <= (5'(START_CODE) == 5'd0);
      code_top      <= (5'(START_CODE) == CODE_TOP);
      last_decision <= (DECISION_LIMIT == 1);
    end else begin
      dac_moved     <= (dac_next != dac);
      en_last       <= en;
      code_bottom   <= (code == 5'd0);
      code_top      <= (code == CODE_TOP);
      last_decision <= (decisions == 7'(DECISION_LIMIT - 1));
    end
  end

  // Pulse the comparator clock, four cycles high and four low
  // The reading is taken as cmp_clk falls, four cycles after it rose, which leaves
  // room for the decision and both synchroniser flops. A pulse during which the
  // code or en moved is not used. The decision is registered, so the sequence
  // acts on it a cycle after the pulse, and no pulse starts in that cycle.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      settle      <= '0;
      pulse_busy  <= 1'b0;
      pulse_step  <= '0;
      pulse_clean <= 1'b0;
      cmp_clk     <= 1'b0;
      reading     <= 1'b0;
      cm_reading  <= 1'b0;
      decided     <= 1'b0;
    end else begin
      decided <= pulse_done && pulse_clean && !moved;

      if (restart_settle)
        settle <= '0;
      else if (!settled)
        settle <= settle + 8'd1;

      if (!pulse_busy) begin
        if (pulsing && settled && !restart_settle && !decided && !en_falls) begin
          pulse_busy  <= 1'b1;
          pulse_step  <= '0;
          pulse_clean <= 1'b1;
          cmp_clk     <= 1'b1;
        end
      end else begin
        pulse_step <= pulse_step + 3'd1;
        if (restart_settle)
          pulse_clean <= 1'b0;
        if (pulse_step == 3'd3) begin
          cmp_clk    <= 1'b0;
          reading    <= cmp_out;
          cm_reading <= cm_ok;
        end
        if (pulse_step == 3'd7)
          pulse_busy <= 1'b0;
      end
    end
  end

endmodule
