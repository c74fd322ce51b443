// ==============================================================================
// deskew_fifo_tb.sv   deskew FIFO across clock ratios, printed
// ==============================================================================

`timescale 1ps / 1ps

module deskew_fifo_tb;

  localparam int WIDTH        = 43;
  localparam int DEPTH        = 8;
  localparam int POINTER_BITS = $clog2(DEPTH) + 1;
  localparam int READ_PERIOD  = 6400;
  localparam int STREAM_WORDS = 400;
  localparam int START_LEVEL  = 4;
  localparam int SETTLE       = 20;               // read clocks

  // Four pairs in seven word clocks, in the order the receive gearbox gives them
  localparam logic [6:0] CADENCE = 7'b1101010;
  localparam logic [WIDTH-1:0] SPREAD = 43'h5DEECE66D;

  int write_periods [3] = '{2990, 3200, 3400};
  int phases [3]        = '{0, 1300, 4100};

  logic             wr_clk = 1'b0;
  logic             rd_clk = 1'b0;
  logic             wr_rst_n = 1'b0;
  logic             rd_rst_n = 1'b0;
  logic             wr_en = 1'b0;
  logic [WIDTH-1:0] wr_data = '0;
  logic             rd_en = 1'b0;
  logic [WIDTH-1:0] rd_data;
  logic             rd_empty;
  logic [POINTER_BITS-1:0] rd_count;
  logic             clear = 1'b0;
  logic             fifo_error;

  deskew_fifo #(.WIDTH(WIDTH), .DEPTH(DEPTH)) fifo (
    .wr_clk     (wr_clk),
    .wr_rst_n   (wr_rst_n),
    .wr_en      (wr_en),
    .wr_data    (wr_data),
    .rd_clk     (rd_clk),
    .rd_rst_n   (rd_rst_n),
    .rd_en      (rd_en),
    .rd_data    (rd_data),
    .rd_empty   (rd_empty),
    .rd_count   (rd_count),
    .clear      (clear),
    .fifo_error (fifo_error)
  );

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------
  // The write clock stops between cases and starts again at a set time after
  // a read clock edge.

  int   case_number   = 0;
  int   write_period  = 3200;
  logic write_running = 1'b0;

  always #(READ_PERIOD / 2) rd_clk = ~rd_clk;

  initial forever begin
    wait (write_running);
    wr_clk = 1'b1;
    #(write_period / 2);
    wr_clk = 1'b0;
    #(write_period - write_period / 2);
  end

  // ----------------------------------------------------------------------------
  // Source, writer and reader
  // ----------------------------------------------------------------------------
  // The source offers words on the read clock's cadence, so the average rates
  // of both sides match at every write period. The writer takes an offered
  // word on every second write clock.

  int   beat         = 0;
  int   offer_limit  = 0;
  int   offered      = 0;
  int   written      = 0;
  int   serial       = 0;
  logic slot         = 1'b0;
  int   read_limit   = 0;
  int   reads        = 0;
  logic reading      = 1'b0;
  logic reader_on    = 1'b0;
  logic read_taken   = 1'b0;
  int   level_low    = DEPTH;
  int   level_high   = 0;

  always @(posedge rd_clk) begin
    beat <= (beat == 6) ? 0 : beat + 1;
    if (!rd_rst_n) offered <= 0;
    else if (CADENCE[beat] && offered < offer_limit) offered <= offered + 1;
  end

  always @(posedge wr_clk or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      slot    <= 1'b0;
      written <= 0;
      wr_en   <= 1'b0;
    end else begin
      slot  <= ~slot;
      wr_en <= 1'b0;
      if (slot && written < offered) begin
        wr_en   <= 1'b1;
        wr_data <= WIDTH'(serial) * SPREAD;
        written <= written + 1;
        serial  <= serial + 1;
        $display("write %0d %0d %0d", case_number, serial, WIDTH'(serial) * SPREAD);
      end
    end
  end

  always @(posedge rd_clk or negedge rd_rst_n) begin
    if (!rd_rst_n) begin
      reads      <= 0;
      reader_on  <= 1'b0;
      rd_en      <= 1'b0;
      read_taken <= 1'b0;
    end else begin
      read_taken <= rd_en;
      rd_en      <= 1'b0;
      if (reading && rd_count >= START_LEVEL) reader_on <= 1'b1;
      if (reader_on && CADENCE[beat] && reads < read_limit) begin
        rd_en <= 1'b1;
        reads <= reads + 1;
      end
      if (reader_on && offered < STREAM_WORDS) begin
        if (rd_count < level_low)  level_low  <= rd_count;
        if (rd_count > level_high) level_high <= rd_count;
      end
    end
  end

  always @(negedge rd_clk) if (read_taken) $display("read %0d %0d", case_number, rd_data);

  // ----------------------------------------------------------------------------
  // Pointer samples
  // ----------------------------------------------------------------------------
  // Each Gray pointer is printed when it has changed from one clock of the
  // sampling domain to the next, at its source and after its synchroniser.

  logic [POINTER_BITS-1:0] write_last      = '0;
  logic [POINTER_BITS-1:0] write_seen_last = '0;
  logic [POINTER_BITS-1:0] read_last       = '0;
  logic [POINTER_BITS-1:0] read_seen_last  = '0;

  always @(posedge wr_clk) begin
    if (wr_rst_n && fifo.write_gray != write_last)
      $display("pointer %0d write source %0d", case_number, fifo.write_gray);
    if (wr_rst_n && fifo.read_gray_seen != read_seen_last)
      $display("pointer %0d read seen %0d", case_number, fifo.read_gray_seen);
    write_last     <= fifo.write_gray;
    read_seen_last <= fifo.read_gray_seen;
  end

  always @(posedge rd_clk) begin
    if (rd_rst_n && fifo.read_gray != read_last)
      $display("pointer %0d read source %0d", case_number, fifo.read_gray);
    if (rd_rst_n && fifo.write_gray_seen != write_seen_last)
      $display("pointer %0d write seen %0d", case_number, fifo.write_gray_seen);
    read_last       <= fifo.read_gray;
    write_seen_last <= fifo.write_gray_seen;
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  task automatic settle();
    repeat (SETTLE) @(posedge rd_clk);
  endtask

  task automatic show(input string label);
    @(negedge rd_clk);
    $display("flag %0d %s %0d %0d %0d", case_number, label, fifo_error, rd_count, rd_empty);
  endtask

  task automatic pulse_clear();
    @(negedge rd_clk);
    clear = 1'b1;
    $display("clear %0d", case_number);
    @(negedge rd_clk);
    clear = 1'b0;
    settle();
    show("cleared");
  endtask

  task automatic offer(input int count);
    offer_limit = offer_limit + count;
    wait (written == offer_limit);
    settle();
  endtask

  task automatic run_case(input int period, input int phase);
    write_running = 1'b0;
    wr_rst_n      = 1'b0;
    rd_rst_n      = 1'b0;
    reading       = 1'b0;
    offer_limit   = 0;
    read_limit    = 0;
    level_low     = DEPTH;
    level_high    = 0;
    repeat (4) @(posedge rd_clk);
    case_number  = case_number + 1;
    write_period = period;
    $display("case %0d %0d %0d", case_number, period, phase);
    @(posedge rd_clk);
    #(phase);
    write_running = 1'b1;
    repeat (3) @(posedge rd_clk);
    #(READ_PERIOD / 4);
    wr_rst_n = 1'b1;
    rd_rst_n = 1'b1;

    // Stream at the link rate
    $display("part %0d stream", case_number);
    reading     = 1'b1;
    read_limit  = STREAM_WORDS;
    offer_limit = STREAM_WORDS;
    wait (reads == STREAM_WORDS);
    settle();
    show("streamed");
    $display("level %0d %0d %0d", case_number, level_low, level_high);

    // Reader stopped until the FIFO overflows
    $display("part %0d overflow", case_number);
    offer(DEPTH + 3);
    show("overflow");
    pulse_clear();

    // Reader runs on into the empty FIFO
    $display("part %0d underflow", case_number);
    read_limit = read_limit + DEPTH + 3;
    wait (reads == read_limit);
    settle();
    show("underflow");
    pulse_clear();

    // A second overflow shows that the clear reached the write side
    $display("part %0d refill", case_number);
    offer(DEPTH + 1);
    show("refilled");
    pulse_clear();
  endtask

  initial begin
    foreach (write_periods[p])
      foreach (phases[n]) run_case(write_periods[p], phases[n]);
    $finish;
  end

endmodule
