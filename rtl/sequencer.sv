// ==============================================================================
// sequencer.sv   lane states, time-outs and word-clock counters
// ==============================================================================

`timescale 1ns / 1ps

module sequencer
  import trio_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,

  input  logic         command_start,
  input  logic         command_train,
  input  logic         command_idle,
  input  logic         command_wake,
  input  logic         override,
  input  logic         trim_override,
  input  logic [7:0]   settle_wake,
  input  logic         sync_hold,

  output logic         cal_start,
  output logic         cal_abort,
  input  logic         cal_done,
  output logic         trim_start,
  output logic         trim_abort,
  input  logic         trim_done,
  output logic         search_start,
  output logic         search_abort,
  input  logic         search_done,

  input  logic         clean_valid,   // first clean word after a sync word, from the receiver
  input  logic         clean_hunt,

  output seq_state_t   state,
  output source_mode_t mode,
  output logic         tx_en,
  output logic         rx_en,
  output logic         hunt,
  output logic         check_enable,
  output logic         sync_waiting,
  output logic [4:0]   timeouts,      // {trim, sync, train, cal, unused}
  output logic [15:0]  train_clocks,
  output logic [15:0]  wake_clocks
);

  // ----------------------------------------------------------------------------
  // Time-outs in word clocks
  // ----------------------------------------------------------------------------

  localparam logic [12:0] CAL_LIMIT   = 13'd4095;
  localparam logic [12:0] TRIM_LIMIT  = 13'd1023;
  localparam logic [12:0] TRAIN_LIMIT = 13'd4096;
  localparam logic [12:0] SYNC_LIMIT  = 13'd63;
  localparam logic [1:0]  SYNC_TRIES  = 2'd3;     // further sync words after a time-out

  logic [12:0] clocks;         // time in the present state
  logic        lead;           // sync word sent
  logic        waiting;        // at the sync point, held by sync_hold
  logic [1:0]  tries;
  logic        launch;         // start pulse of the engine of a new state
  logic        waking;
  logic        training;
  logic        synced;

  // A report from an earlier sync word carries the other hunt value
  assign synced = clean_valid && (clean_hunt == hunt);

  // ----------------------------------------------------------------------------
  // Outputs of each state
  // ----------------------------------------------------------------------------

  always_comb begin
    case (state)
      SEQ_RESET: mode = SRC_PRESET;
      SEQ_CAL:   mode = SRC_FLIP;
      SEQ_TRIM:  mode = SRC_MID;
      SEQ_TRAIN: mode = SRC_TRAIN;
      SEQ_SYNC: begin
        if (waiting)   mode = SRC_FLIP;
        else if (lead) mode = SRC_PRBS;
        else           mode = SRC_SYNC;
      end
      SEQ_DATA:  mode = SRC_PRBS;
      SEQ_IDLE:  mode = SRC_HOLD;
      default:   mode = SRC_FLIP;
    endcase
  end

  assign tx_en        = (state != SEQ_RESET) && (state != SEQ_IDLE);
  assign rx_en        = tx_en;
  assign check_enable = (state == SEQ_SYNC) || (state == SEQ_DATA);
  assign sync_waiting = waiting;

  // ----------------------------------------------------------------------------
  // States
  // ----------------------------------------------------------------------------

  // Training follows the trim, unless the code override skips it
  task automatic leave_trim();
    if (override) begin
      state   <= SEQ_SYNC;
      lead    <= 1'b0;
      waiting <= sync_hold;
      hunt    <= ~hunt;
    end else begin
      state        <= SEQ_TRAIN;
      search_start <= 1'b1;
      training     <= 1'b1;
      train_clocks <= '0;
    end
  endtask

  task automatic retrain_from_sync();
    state        <= SEQ_TRAIN;
    search_start <= 1'b1;
    training     <= 1'b1;
    train_clocks <= '0;
    waking       <= 1'b0;
    waiting      <= 1'b0;
    clocks       <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SEQ_RESET;
      clocks       <= '0;
      lead         <= 1'b0;
      waiting      <= 1'b0;
      tries        <= '0;
      launch       <= 1'b0;
      waking       <= 1'b0;
      training     <= 1'b0;
      hunt         <= 1'b0;
      cal_start    <= 1'b0;
      cal_abort    <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      timeouts     <= '0;
      train_clocks <= '0;
      wake_clocks  <= '0;
    end else begin
      cal_start    <= 1'b0;
      cal_abort    <= 1'b0;
      trim_start   <= 1'b0;
      trim_abort   <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      clocks       <= (clocks == 13'h1FFF) ? clocks : clocks + 13'd1;

      if (state != SEQ_SYNC) tries <= '0;
      if (waking && wake_clocks != 16'hFFFF) wake_clocks <= wake_clocks + 16'd1;
      if (training && train_clocks != 16'hFFFF) train_clocks <= train_clocks + 16'd1;

      if (command_start) begin
        // Every engine is stopped first, so a start from any state begins
        // with a clean calibration
        state        <= SEQ_CAL;
        clocks       <= '0;
        launch       <= 1'b1;
        waiting      <= 1'b0;
        waking       <= 1'b0;
        training     <= 1'b0;
        timeouts     <= '0;
        cal_abort    <= 1'b1;
        trim_abort   <= 1'b1;
        search_abort <= 1'b1;
      end else begin
        case (state)
          SEQ_CAL: begin
            launch    <= 1'b0;
            cal_start <= launch;
            if (cal_done || (!launch && clocks >= CAL_LIMIT)) begin
              if (!cal_done) begin
                timeouts[1] <= 1'b1;
                cal_abort   <= 1'b1;
              end
              clocks <= '0;
              if (!trim_override) begin
                state  <= SEQ_TRIM;
                launch <= 1'b1;
              end else begin
                leave_trim();
              end
            end
          end

          // A comparator that fails its trim keeps its end code and training
          // goes on, as after cal_fail
          SEQ_TRIM: begin
            launch     <= 1'b0;
            trim_start <= launch;
            if (trim_done || (!launch && clocks >= TRIM_LIMIT)) begin
              if (!trim_done) begin
                timeouts[4] <= 1'b1;
                trim_abort  <= 1'b1;
              end
              clocks <= '0;
              leave_trim();
            end
          end

          SEQ_TRAIN: begin
            if (search_done || clocks >= TRAIN_LIMIT) begin
              if (!search_done) begin
                timeouts[2]  <= 1'b1;
                search_abort <= 1'b1;
              end
              training <= 1'b0;
              state    <= SEQ_SYNC;
              clocks   <= '0;
              lead     <= 1'b0;
              waiting  <= sync_hold;
              hunt     <= ~hunt;
            end
          end

          // A sync word that the receiver missed is sent again, a few
          // times. Under sync_hold the sequencer waits before each sync word
          // with its clocks at 0, and sends it in the clock after the hold
          // falls.
          SEQ_SYNC: begin
            if (waiting) begin
              clocks <= '0;
              if (command_train && !override) retrain_from_sync();
              else if (!sync_hold)            waiting <= 1'b0;
            end else begin
              lead <= 1'b1;
              if (synced) begin
                waking <= 1'b0;
                state  <= SEQ_DATA;
                clocks <= '0;
              end else if (clocks >= SYNC_LIMIT && tries != SYNC_TRIES) begin
                tries   <= tries + 2'd1;
                clocks  <= '0;
                lead    <= 1'b0;
                waiting <= sync_hold;
                hunt    <= ~hunt;
              end else if (clocks >= SYNC_LIMIT) begin
                timeouts[3] <= 1'b1;
                waking      <= 1'b0;
                state       <= SEQ_DATA;
                clocks      <= '0;
              end else if (command_train && !override) begin
                retrain_from_sync();
              end
            end
          end

          SEQ_DATA: begin
            if (command_train && !override) begin
              state        <= SEQ_TRAIN;
              search_start <= 1'b1;
              training     <= 1'b1;
              train_clocks <= '0;
              clocks       <= '0;
            end else if (command_idle) begin
              state  <= SEQ_IDLE;
              clocks <= '0;
            end
          end

          SEQ_IDLE: begin
            if (command_wake) begin
              state       <= SEQ_WAKE;
              clocks      <= '0;
              waking      <= 1'b1;
              wake_clocks <= 16'd1;
            end
          end

          SEQ_WAKE: begin
            if (clocks + 13'd1 >= {5'd0, settle_wake}) begin
              state   <= SEQ_SYNC;
              clocks  <= '0;
              lead    <= 1'b0;
              waiting <= sync_hold;
              hunt    <= ~hunt;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
