// ==============================================================================
// word_mapper.sv   16-bit word to seven base-5 symbols
// ==============================================================================

`timescale 1ns / 1ps

module word_mapper (
  input  logic [15:0] word,
  output logic [20:0] group           // symbol 0, the most significant digit, in bits 2:0
);

  // ----------------------------------------------------------------------------
  // Byte tables
  // ----------------------------------------------------------------------------
  // Seven compare-and-subtract stages in a row take about 15 ns in the slow
  // library, so each byte's share of the value is looked up as seven digits
  // instead, and the two rows are added in base 5.

  function automatic logic [20:0] digits_of(input int value);
    int rest;
    rest = value;
    for (int i = 0; i < 7; i++) begin
      digits_of[3 * i +: 3] = 3'd0;
      while (rest >= 5 ** (6 - i)) begin
        rest                  = rest - 5 ** (6 - i);
        digits_of[3 * i +: 3] = digits_of[3 * i +: 3] + 3'd1;
      end
    end
  endfunction

  function automatic logic [256 * 21 - 1:0] byte_table(input int scale);
    for (int n = 0; n < 256; n++) byte_table[21 * n +: 21] = digits_of(n * scale);
  endfunction

  localparam logic [256 * 21 - 1:0] HIGH_TABLE = byte_table(256);
  localparam logic [256 * 21 - 1:0] LOW_TABLE  = byte_table(1);

  logic [20:0] high;
  logic [20:0] low;

  assign high = HIGH_TABLE[21 * word[15:8] +: 21];
  assign low  = LOW_TABLE[21 * word[7:0] +: 21];

  // ----------------------------------------------------------------------------
  // Base-5 addition
  // ----------------------------------------------------------------------------
  // Bit k of the carry vectors belongs to weight 5^k, symbol 6 - k. A digit
  // never both generates and propagates, so the carries are those of the
  // binary sum (generates | propagates) + generates, which synthesis builds
  // as a lookahead adder. The sum bits XOR propagates give them back.

  logic [6:0] generates;
  logic [6:0] propagates;
  logic [6:0] carries;

  assign carries = ((generates | propagates) + generates) ^ propagates;

  for (genvar i = 0; i < 7; i++) begin : digit_sum
    logic [3:0] total;
    logic [2:0] plain;
    logic [2:0] bumped;

    assign total             = 4'(high[3 * i +: 3]) + 4'(low[3 * i +: 3]);
    assign generates[6 - i]  = total >= 4'd5;
    assign propagates[6 - i] = total == 4'd4;

    always_comb begin
      plain  = (total >= 4'd5) ? 3'(total - 4'd5) : 3'(total);
      bumped = (total >= 4'd4) ? 3'(total - 4'd4) : 3'(total + 4'd1);
    end

    assign group[3 * i +: 3] = carries[6 - i] ? bumped : plain;
  end

endmodule
