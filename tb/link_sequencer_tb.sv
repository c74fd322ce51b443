// ==============================================================================
// link_sequencer_tb.sv   sync hold of four trio models, printed
// ==============================================================================

`timescale 1ps / 1ps

module link_sequencer_tb
  import trio_pkg::*;
;

  localparam int HOLD_LIMIT = 8191;

  logic            clk   = 1'b0;
  logic            rst_n = 1'b0;
  logic            command_start = 1'b0;
  logic            command_train = 1'b0;
  logic            command_wake  = 1'b0;
  logic [3:0]      sync_waiting;
  logic [3:0][2:0] trio_state;
  logic [3:0]      trio_state_fresh;
  logic            sync_hold;
  logic            sync_release;
  logic            holding;
  logic            hold_timeout;
  logic [15:0]     bring_up_clocks;

  link_sequencer sequencer (
    .clk              (clk),
    .rst_n            (rst_n),
    .command_start    (command_start),
    .command_train    (command_train),
    .command_wake     (command_wake),
    .sync_waiting     (sync_waiting),
    .trio_state       (trio_state),
    .trio_state_fresh (trio_state_fresh),
    .sync_hold        (sync_hold),
    .sync_release     (sync_release),
    .holding          (holding),
    .hold_timeout     (hold_timeout),
    .bring_up_clocks  (bring_up_clocks)
  );

  always #3200 clk = ~clk;

  // ----------------------------------------------------------------------------
  // Trio models
  // ----------------------------------------------------------------------------
  // A trio reaches its sync point at a set clock after the command. It then
  // waits while sync_hold is high and sends its sync word in the clock after
  // it sees sync_hold low; with sync_hold already low it sends at once. It
  // is in data a set number of clocks after its sync word. Its status reads
  // reach the link two clocks late, and none arrive while it is blind.

  int          clock_count = 0;
  int          command_clock = 0;
  int          reach [4];
  int          to_data [4];
  int          blind_from [4];
  int          blind_to [4];
  int          sent [4];
  logic [3:0]  waiting = '0;
  seq_state_t  state [4];
  logic [2:0]  read_first [4];

  for (genvar t = 0; t < 4; t++) begin : trio
    assign sync_waiting[t] = waiting[t];

    always @(posedge clk) begin
      int since;
      since = clock_count - command_clock;
      if (rst_n) begin
        if (command_start || command_train || command_wake) state[t] <= SEQ_TRAIN;
        if (waiting[t] && !sync_hold) begin
          waiting[t] <= 1'b0;
          sent[t]    <= clock_count + 1;
          $display("sent %0d %0d", t, clock_count + 1 - command_clock);
        end else if (since == reach[t] && state[t] == SEQ_TRAIN) begin
          state[t] <= SEQ_SYNC;
          if (sync_hold) begin
            waiting[t] <= 1'b1;
          end else begin
            sent[t] <= clock_count + 1;
            $display("sent %0d %0d", t, clock_count + 1 - command_clock);
          end
        end
        if (state[t] == SEQ_SYNC && sent[t] > 0 && clock_count == sent[t] + to_data[t]) state[t] <= SEQ_DATA;
      end

      read_first[t] <= state[t];
      if (clock_count >= blind_from[t] && clock_count < blind_to[t]) begin
        trio_state_fresh[t] <= 1'b0;
      end else begin
        trio_state_fresh[t] <= 1'b1;
        trio_state[t]       <= read_first[t];
      end
    end
  end

  always @(posedge clk) begin
    clock_count <= clock_count + 1;
    if (rst_n && sync_release) $display("release %0d %0d", clock_count - command_clock, hold_timeout);
    if (rst_n && !sync_hold)   $display("open %0d", clock_count - command_clock);
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  task automatic command(input string name, input int r0, input int r1, input int r2, input int r3);
    @(negedge clk);
    reach   = '{r0, r1, r2, r3};
    to_data = '{6, 9, 7, 11};
    for (int t = 0; t < 4; t++) sent[t] = 0;
    command_clock = clock_count;
    if (name == "start")      command_start = 1'b1;
    else if (name == "train") command_train = 1'b1;
    else                      command_wake  = 1'b1;
    $display("command %s %0d %0d %0d %0d", name, r0, r1, r2, r3);
    @(negedge clk);
    {command_start, command_train, command_wake} = '0;
  endtask

  task automatic finish(input int clocks);
    repeat (clocks) @(negedge clk);
    $display("state %0d %0d %0d %0d", sync_hold, holding, hold_timeout, bring_up_clocks);
    for (int t = 0; t < 4; t++)
      $display("data %0d %0d", t, (sent[t] > 0) ? sent[t] + to_data[t] + 1 - command_clock : -1);
  endtask

  initial begin
    for (int t = 0; t < 4; t++) begin
      state[t]       = SEQ_DATA;
      read_first[t]  = SEQ_DATA;
      trio_state[t]  = SEQ_DATA;
      reach[t]       = -1;
      blind_from[t]  = 0;
      blind_to[t]    = 0;
    end
    trio_state_fresh = '0;
    repeat (3) @(negedge clk);
    $display("reset %0d %0d %0d %0d %0d", sync_hold, sync_release, holding, hold_timeout, bring_up_clocks);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // Trainings that end up to 26 word clocks apart, from data
    $display("case apart");
    command("train", 830, 817, 843, 822);
    finish(900);

    // All four at once, as after wake
    $display("case together");
    command("wake", 4, 4, 4, 4);
    finish(40);

    // One trio far behind: the others leave at the time-out, the hold stays
    // open for it, and the next command closes the hold again
    $display("case timeout");
    command("start", 1200, 1205, 1210, 1200 + HOLD_LIMIT + 500);
    finish(1200 + HOLD_LIMIT + 900);
    $display("case after_timeout");
    command("train", 300, 290, 310, 295);
    finish(340);

    // Trio 2's reads stopped over its entry to data
    $display("case blind");
    command("train", 400, 410, 405, 402);
    blind_from = '{0, 0, clock_count + 380, 0};
    blind_to   = '{0, 0, clock_count + 460, 0};
    finish(500);
    $display("blind %0d", blind_to[2] - command_clock);
    $finish;
  end

endmodule
