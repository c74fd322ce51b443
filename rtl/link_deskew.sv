// ==============================================================================
// link_deskew.sv   receive FIFOs, sync arrival and beat alignment
// ==============================================================================

`timescale 1ns / 1ps

module link_deskew #(
  parameter int         DEPTH         = 8,
  parameter logic [7:0] ARRIVAL_LIMIT = 8'd4          // word clocks after the first trio's first pair
) (
  input  logic             clk156,
  input  logic [3:0]       rx_clk312,
  input  logic             rst_n,

  input  logic [3:0][31:0] rx_words,                  // each on its own rx_clk312
  input  logic [3:0][1:0]  rx_words_code_error,
  input  logic [3:0]       rx_words_idle,
  input  logic [3:0]       rx_words_valid,
  input  logic [3:0]       rx_words_first,
  input  logic [3:0]       rx_words_hunt,

  input  logic             arm,                       // sync words sent
  input  logic             clear,                     // clears fifo_error

  output logic [127:0]     out_data,                  // word 0 in bits 15:0
  output logic [7:0]       out_code_error,
  output logic             out_valid,
  output logic             align_start,
  output logic             aligned,
  output logic [3:0]       deskew_fail,
  output logic [3:0]       fifo_error,
  output logic [3:0][7:0]  arrival                    // 255 until the first pair has come
);

  localparam int WIDTH      = 36;                     // {first, idle, code_error, words}
  localparam int FIRST_BIT  = 35;
  localparam int IDLE_BIT   = 34;
  localparam int ERROR_BIT  = 32;

  typedef enum logic [1:0] {
    ALIGN_IDLE   = 2'd0,
    ALIGN_SEARCH = 2'd1,
    ALIGN_DATA   = 2'd2,
    ALIGN_FAILED = 2'd3
  } align_state_t;

  logic                  rst156_n;
  logic [3:0]            rx_rst_n;
  logic [3:0][WIDTH-1:0] head;
  logic [3:0]            read_empty;
  logic [3:0]            read_enable;
  logic [3:0]            head_valid;
  logic [3:0]            head_first;
  logic [3:0]            head_idle;
  logic [3:0]            first_held;
  logic [3:0]            consume;
  logic                  take_set;
  logic [127:0]          set_data;
  logic [7:0]            set_errors;

  align_state_t          state;
  logic                  opening;
  logic                  started;
  logic [7:0]            elapsed;
  logic [3:0]            arrived;

  reset_sync reset156 (.clk(clk156), .rst_n(rst_n), .rst_sync_n(rst156_n));

  // ----------------------------------------------------------------------------
  // Write side of each trio
  // ----------------------------------------------------------------------------
  // Pairs are written from a first pair on, for as long as the hunt value
  // that came with it holds.

  for (genvar t = 0; t < 4; t++) begin : trio
    logic writing;
    logic hunt_taken;
    logic write_enable;

    reset_sync reset_rx (.clk(rx_clk312[t]), .rst_n(rst_n), .rst_sync_n(rx_rst_n[t]));

    assign write_enable = rx_words_valid[t] &&
                          (rx_words_first[t] || (writing && rx_words_hunt[t] == hunt_taken));

    always_ff @(posedge rx_clk312[t] or negedge rx_rst_n[t]) begin
      if (!rx_rst_n[t]) begin
        writing    <= 1'b0;
        hunt_taken <= 1'b0;
      end else if (rx_words_valid[t] && rx_words_first[t]) begin
        writing    <= 1'b1;
        hunt_taken <= rx_words_hunt[t];
      end else if (rx_words_hunt[t] != hunt_taken) begin
        writing <= 1'b0;
      end
    end

    deskew_fifo #(.WIDTH(WIDTH), .DEPTH(DEPTH)) fifo (
      .wr_clk     (rx_clk312[t]),
      .wr_rst_n   (rx_rst_n[t]),
      .wr_en      (write_enable),
      .wr_data    ({rx_words_first[t], rx_words_idle[t], rx_words_code_error[t], rx_words[t]}),
      .rd_clk     (clk156),
      .rd_rst_n   (rst156_n),
      .rd_en      (read_enable[t]),
      .rd_data    (head[t]),
      .rd_empty   (read_empty[t]),
      .rd_count   (),
      .clear      (clear),
      .fifo_error (fifo_error[t])
    );

    assign head_first[t] = head[t][FIRST_BIT];
    assign head_idle[t]  = head[t][IDLE_BIT];

    // Words t and t + 4 of the beat; an idle pair in a beat that is not idle
    // carries no word
    assign set_data[16 * t +: 16]       = head[t][15:0];
    assign set_data[16 * (t + 4) +: 16] = head[t][31:16];
    assign set_errors[t]                = head[t][ERROR_BIT] | head_idle[t];
    assign set_errors[t + 4]            = head[t][ERROR_BIT + 1] | head_idle[t];
  end

  // ----------------------------------------------------------------------------
  // Heads
  // ----------------------------------------------------------------------------
  // Each FIFO's oldest pair is held in its registered read data, and the
  // four leave together as one beat. A FIFO is read only when it holds a
  // pair, so the link never underflows one. A trio that falls behind makes
  // the others overflow instead.

  assign first_held = head_valid & head_first;
  assign aligned    = (state == ALIGN_DATA);
  assign take_set   = aligned && (head_valid == 4'hF) && (opening || first_held == 4'd0);

  always_comb begin
    for (int t = 0; t < 4; t++) begin
      case (state)
        ALIGN_SEARCH: consume[t] = head_valid[t] && !head_first[t];
        ALIGN_DATA:   consume[t] = take_set;
        default:      consume[t] = head_valid[t];
      endcase
      read_enable[t] = !read_empty[t] && (!head_valid[t] || consume[t]);
    end
  end

  // ----------------------------------------------------------------------------
  // Alignment
  // ----------------------------------------------------------------------------
  // Each trio's first pair is timed in word clocks after the first trio's.
  // One that has not come when the count reaches ARRIVAL_LIMIT raises its
  // deskew_fail, and the heads are then dropped until the next sync words.
  // A first pair while aligned also starts a new alignment, so that a trio
  // that syncs again on its own cannot leave the link misaligned.

  task automatic begin_search();
    state       <= ALIGN_SEARCH;
    opening     <= 1'b0;
    started     <= 1'b0;
    elapsed     <= '0;
    arrived     <= '0;
    arrival     <= {4{8'hFF}};
    deskew_fail <= '0;
    align_start <= 1'b1;
  endtask

  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n) begin
      head_valid     <= '0;
      state          <= ALIGN_IDLE;
      opening        <= 1'b0;
      started        <= 1'b0;
      elapsed        <= '0;
      arrived        <= '0;
      arrival        <= {4{8'hFF}};
      deskew_fail    <= '0;
      align_start    <= 1'b0;
      out_valid      <= 1'b0;
      out_data       <= '0;
      out_code_error <= '0;
    end else begin
      align_start <= 1'b0;
      out_valid   <= 1'b0;

      for (int t = 0; t < 4; t++) begin
        if (read_enable[t])  head_valid[t] <= 1'b1;
        else if (consume[t]) head_valid[t] <= 1'b0;
      end

      if (started && elapsed != 8'hFF) elapsed <= elapsed + 8'd1;
      if (started && state != ALIGN_DATA) begin
        for (int t = 0; t < 4; t++) begin
          if (first_held[t] && !arrived[t]) begin
            arrived[t] <= 1'b1;
            arrival[t] <= elapsed;
          end
        end
      end

      // Beats, an idle beat leaving no valid
      if (take_set) begin
        opening <= 1'b0;
        if (head_idle != 4'hF) begin
          out_valid      <= 1'b1;
          out_data       <= set_data;
          out_code_error <= set_errors;
        end
      end

      if (arm) begin
        begin_search();
      end else begin
        case (state)
          ALIGN_SEARCH: begin
            if (!started) begin
              if (first_held != 4'd0) begin
                started <= 1'b1;
                elapsed <= 8'd1;
                arrived <= first_held;
                for (int t = 0; t < 4; t++) if (first_held[t]) arrival[t] <= 8'd0;
                if (first_held == 4'hF) begin
                  state   <= ALIGN_DATA;
                  opening <= 1'b1;
                end
              end
            end else if (elapsed == ARRIVAL_LIMIT) begin
              deskew_fail <= ~arrived;
              state       <= ALIGN_FAILED;
            end else if ((arrived | first_held) == 4'hF) begin
              state   <= ALIGN_DATA;
              opening <= 1'b1;
            end
          end

          ALIGN_DATA: if (!take_set && first_held != 4'd0) begin_search();

          default: ;
        endcase
      end
    end
  end

endmodule
