// Transmit control registers

module tx_regs (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,     // one cycle after reg_addr
  output logic        enable,
  output logic        start,
  output logic        clear_lost,
  output logic [1:0]  pattern,
  output logic        check_prbs31,
  output logic        use_tx_word,
  output logic [19:0] word,
  output logic [4:0]  dac_code,      // applied code
  output logic        override,      // applied override
  output logic [1:0]  trim,
  output logic [1:0]  tap,           // applied weight
  input  logic        searching,
  input  logic        starting,
  input  logic [2:0]  state,
  input  logic [2:0]  fault,
  input  logic        ready,
  input  logic [4:0]  found,
  input  logic [4:0]  dac_next,
  input  logic        bias_lost,
  input  logic        cm_lost,
  input  logic        check_locked,
  input  logic [31:0] check_bits,
  input  logic [31:0] check_errors
);

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_DAC     = 3'd1;
  localparam logic [2:0] ADDR_TRIM    = 3'd2;
  localparam logic [2:0] ADDR_WORD    = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;
  localparam logic [2:0] ADDR_BITS    = 3'd5;
  localparam logic [2:0] ADDR_ERRORS  = 3'd6;

  logic [1:0] tap_written;
  logic       tap_write;
  logic [4:0] dac_code_written;
  logic       override_written;
  logic       dac_write;

  assign tap_write = reg_we && (reg_addr == ADDR_TRIM);
  assign dac_write = reg_we && (reg_addr == ADDR_DAC);

  // Write the registers
  // start and clear_lost are one-cycle pulses and read back as 0.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b0;
      start        <= 1'b0;
      clear_lost   <= 1'b0;
      pattern      <= 2'd0;
      check_prbs31 <= 1'b0;
      use_tx_word  <= 1'b0;
      word         <= '0;
      dac_code_written <= 5'd16;
      override_written <= 1'b0;
      trim         <= 2'd0;
      tap_written  <= 2'd0;
    end else begin
      start      <= 1'b0;
      clear_lost <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            enable       <= reg_wdata[0];
            start        <= reg_wdata[1];
            clear_lost   <= reg_wdata[6];
            pattern      <= reg_wdata[3:2];
            check_prbs31 <= reg_wdata[4];
            use_tx_word  <= reg_wdata[5];
          end
          ADDR_DAC: begin
            dac_code_written <= reg_wdata[4:0];
            override_written <= reg_wdata[8];
          end
          ADDR_TRIM: begin
            trim        <= reg_wdata[1:0];
            tap_written <= reg_wdata[5:4];
          end
          ADDR_WORD: word <= reg_wdata[19:0];
          default: ;
        endcase
      end
    end
  end

  // Apply the tap weight
  // A weight written while the sequencer searches is held back until the edge
  // that starts the next search, so one search never runs on two weights. No
  // search is running on that edge, so a write in the same cycle wins and
  // equals the new register value anyway.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      tap <= 2'd0;
    else if (tap_write && !searching)
      tap <= reg_wdata[5:4];
    else if (starting)
      tap <= tap_written;
  end

  // Apply the override the same way
  // The sequencer reads the override at the end of the bias wait and drives the
  // pins from it in every state, so a search must never see it move.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      dac_code <= 5'd16;
      override <= 1'b0;
    end else if (dac_write && !searching) begin
      dac_code <= reg_wdata[4:0];
      override <= reg_wdata[8];
    end else if (starting) begin
      dac_code <= dac_code_written;
      override <= override_written;
    end
  end

  // Read them back
  // Reading takes one cycle, so reg_rdata holds the register addressed before
  // the last clk_word edge.
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL: reg_rdata <= {26'd0, use_tx_word, check_prbs31, pattern, 1'b0, enable};
        ADDR_DAC:     reg_rdata <= {23'd0, override_written, 3'd0, dac_code_written};
        ADDR_TRIM:    reg_rdata <= {22'd0, tap, 2'd0, tap_written, 2'd0, trim};
        ADDR_WORD:    reg_rdata <= {12'd0, word};
        ADDR_STATUS:  reg_rdata <= {3'd0, dac_next, 7'd0, check_locked, 1'b0, cm_lost, bias_lost, found, ready,
                                    fault, 1'b0, state};
        ADDR_BITS:    reg_rdata <= check_bits;
        ADDR_ERRORS:  reg_rdata <= check_errors;
        default:      reg_rdata <= '0;
      endcase
    end
  end

endmodule
