`timescale 1ps/1fs
// Serialiser, load counter and mux

module model_serialiser (
  input  logic       en,
  input  logic [9:0] data,
  output logic       clk_word,
  output logic       serial,
  output logic       previous,
  output real        first_bit_ps
);

  // clk_word as the load counter makes it: first rise with the lane's clock start,
  // high for two ck periods in five, and the load on the fourth ck edge after it rises
  localparam realtime UI = 400.0;
  localparam realtime CK_PERIOD = 2 * UI;
  localparam realtime FIRST_RISE = 1900.0;
  localparam realtime WORD_HIGH = 2 * CK_PERIOD;
  localparam realtime WORD_LOW = 3 * CK_PERIOD;
  localparam realtime LOAD_DELAY = 4 * CK_PERIOD;

  // Bit 0 of a loaded word leaves the mux one ck period after the load, through the
  // shift cells and the mux's retiming latch.
  localparam realtime MUX_LATENCY = CK_PERIOD;

  logic [9:0] shift;
  logic [9:0] sending;

  assign first_bit_ps = FIRST_RISE + LOAD_DELAY + MUX_LATENCY;
  int         position;

  initial begin
    clk_word = 1'b0;
    serial = 1'b0;
    previous = 1'b0;
    shift = '0;
  end

  // Word clock
  initial begin
    #(FIRST_RISE);
    forever begin
      clk_word = 1'b1;
      #(WORD_HIGH);
      clk_word = 1'b0;
      #(WORD_LOW);
    end
  end

  // Load the word on the fourth ck edge
  always @(posedge clk_word) begin
    #(LOAD_DELAY);
    if (en === 1'b1)
      assert (!$isunknown(data)) else $fatal(1, "model_serialiser: data %b unknown at the load at %t", data, $realtime);
    shift = data;
  end

  // Shift bit 0 first, one UI each
  // The word is copied as its first bit leaves, because the next load comes while the
  // last bits are still in the mux. The tap's bit is the one before, changing on the same edge.
  initial begin
    #(FIRST_RISE + LOAD_DELAY + MUX_LATENCY);
    forever begin
      sending = shift;
      for (position = 0; position < 10; position++) begin
        previous = serial;
        serial = (sending[position] === 1'b1);
        #(UI);
      end
    end
  end

endmodule
