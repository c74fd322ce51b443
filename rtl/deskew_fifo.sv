// ==============================================================================
// deskew_fifo.sv   receive-clock to word-clock FIFO of one trio
// ==============================================================================

`timescale 1ns / 1ps

module deskew_fifo #(
  parameter int WIDTH = 43,
  parameter int DEPTH = 8            // a power of two, at least 2
) (
  input  logic                   wr_clk,
  input  logic                   wr_rst_n,
  input  logic                   wr_en,
  input  logic [WIDTH-1:0]       wr_data,

  input  logic                   rd_clk,
  input  logic                   rd_rst_n,
  input  logic                   rd_en,
  output logic [WIDTH-1:0]       rd_data,
  output logic                   rd_empty,
  output logic [$clog2(DEPTH):0] rd_count,
  input  logic                   clear,
  output logic                   fifo_error
);

  localparam int ADDRESS_BITS = $clog2(DEPTH);
  localparam int POINTER_BITS = ADDRESS_BITS + 1;

  // Full when the Gray pointers differ in their top two bits only
  localparam logic [POINTER_BITS-1:0] FULL_MASK = POINTER_BITS'(3 << (ADDRESS_BITS - 1));

  if (DEPTH < 2 || (DEPTH & (DEPTH - 1)) != 0) begin : depth_check
    $error("deskew_fifo: DEPTH must be a power of two of at least 2");
  end

  logic [WIDTH-1:0]        entries [DEPTH];

  logic [POINTER_BITS-1:0] write_binary;
  logic [POINTER_BITS-1:0] write_gray;
  logic [POINTER_BITS-1:0] read_gray_seen;
  logic                    full;
  logic                    overflow;
  logic                    overflow_toggle;
  logic                    clear_seen;
  logic                    clear_taken;
  logic                    clearing;

  logic [POINTER_BITS-1:0] read_binary;
  logic [POINTER_BITS-1:0] read_gray;
  logic [POINTER_BITS-1:0] write_gray_seen;
  logic                    overflow_seen;
  logic                    overflow_taken;
  logic                    clear_toggle;

  function automatic logic [POINTER_BITS-1:0] to_gray(input logic [POINTER_BITS-1:0] binary);
    to_gray = binary ^ (binary >> 1);
  endfunction

  function automatic logic [POINTER_BITS-1:0] from_gray(input logic [POINTER_BITS-1:0] gray);
    from_gray[POINTER_BITS-1] = gray[POINTER_BITS-1];
    for (int i = POINTER_BITS - 2; i >= 0; i--) from_gray[i] = from_gray[i + 1] ^ gray[i];
  endfunction

  // ----------------------------------------------------------------------------
  // Write side
  // ----------------------------------------------------------------------------

  sync2 #(.WIDTH(POINTER_BITS)) read_pointer_sync (
    .clk   (wr_clk),
    .rst_n (wr_rst_n),
    .d     (read_gray),
    .q     (read_gray_seen)
  );

  sync2 clear_sync (
    .clk   (wr_clk),
    .rst_n (wr_rst_n),
    .d     (clear_toggle),
    .q     (clear_seen)
  );

  assign full     = (write_gray == (read_gray_seen ^ FULL_MASK));
  assign clearing = (clear_seen != clear_taken);

  always_ff @(posedge wr_clk or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      write_binary <= '0;
      write_gray   <= '0;
    end else if (wr_en && !full) begin
      write_binary <= write_binary + 1'b1;
      write_gray   <= to_gray(write_binary + 1'b1);
    end
  end

  always_ff @(posedge wr_clk) begin
    if (wr_en && !full) entries[write_binary[ADDRESS_BITS-1:0]] <= wr_data;
  end

  // Overflow flag
  // The toggle flips when the flag rises, not on every dropped write, so that
  // its flips stay far enough apart for the read side to see each one. An
  // overflow that meets an arriving clear sets the flag again and flips it.
  // Overflows in the clocks while a clear is crossing are cleared with the
  // earlier ones.
  always_ff @(posedge wr_clk or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      overflow        <= 1'b0;
      overflow_toggle <= 1'b0;
      clear_taken     <= 1'b0;
    end else begin
      clear_taken <= clear_seen;
      if (wr_en && full && (!overflow || clearing)) overflow_toggle <= ~overflow_toggle;
      if (wr_en && full) overflow <= 1'b1;
      else if (clearing) overflow <= 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Read side
  // ----------------------------------------------------------------------------
  // entries is read in the read domain. An entry is read only after its write
  // pointer has come through write_pointer_sync, so it has been still for two
  // read clocks. The path from entries to rd_data needs a max-delay of one
  // read clock, not a false path.

  sync2 #(.WIDTH(POINTER_BITS)) write_pointer_sync (
    .clk   (rd_clk),
    .rst_n (rd_rst_n),
    .d     (write_gray),
    .q     (write_gray_seen)
  );

  sync2 overflow_sync (
    .clk   (rd_clk),
    .rst_n (rd_rst_n),
    .d     (overflow_toggle),
    .q     (overflow_seen)
  );

  assign rd_empty = (read_gray == write_gray_seen);
  assign rd_count = from_gray(write_gray_seen) - read_binary;

  // A read when empty keeps rd_data and the pointer
  always_ff @(posedge rd_clk or negedge rd_rst_n) begin
    if (!rd_rst_n) begin
      read_binary <= '0;
      read_gray   <= '0;
      rd_data     <= '0;
    end else if (rd_en && !rd_empty) begin
      read_binary <= read_binary + 1'b1;
      read_gray   <= to_gray(read_binary + 1'b1);
      rd_data     <= entries[read_binary[ADDRESS_BITS-1:0]];
    end
  end

  // Sticky error, set over clear
  always_ff @(posedge rd_clk or negedge rd_rst_n) begin
    if (!rd_rst_n) begin
      fifo_error     <= 1'b0;
      overflow_taken <= 1'b0;
      clear_toggle   <= 1'b0;
    end else begin
      overflow_taken <= overflow_seen;
      if (clear) clear_toggle <= ~clear_toggle;
      if ((rd_en && rd_empty) || overflow_seen != overflow_taken) fifo_error <= 1'b1;
      else if (clear) fifo_error <= 1'b0;
    end
  end

endmodule
