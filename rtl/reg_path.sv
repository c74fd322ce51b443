// ==============================================================================
// reg_path.sv   toggle-handshake word transfer between clock domains
// ==============================================================================

`timescale 1ns / 1ps

module reg_path #(
  parameter int WIDTH = 8
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             src_valid,
  input  logic [WIDTH-1:0] src_data,
  output logic             src_ready,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic             dst_valid,
  output logic [WIDTH-1:0] dst_data
);

  logic             request;
  logic             acknowledge;
  logic             request_seen;
  logic             acknowledge_seen;
  logic [WIDTH-1:0] held;

  // ----------------------------------------------------------------------------
  // Source side
  // ----------------------------------------------------------------------------
  // held stays still from the request toggle until the acknowledge returns,
  // so the destination may take it as a whole word.

  sync2 acknowledge_sync (
    .clk   (src_clk),
    .rst_n (src_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_seen)
  );

  assign src_ready = (acknowledge_seen == request);

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      request <= 1'b0;
      held    <= '0;
    end else if (src_valid && src_ready) begin
      request <= ~request;
      held    <= src_data;
    end
  end

  // ----------------------------------------------------------------------------
  // Destination side
  // ----------------------------------------------------------------------------

  sync2 request_sync (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (request),
    .q     (request_seen)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      acknowledge <= 1'b0;
      dst_valid   <= 1'b0;
      dst_data    <= '0;
    end else begin
      dst_valid <= 1'b0;
      if (request_seen != acknowledge) begin
        acknowledge <= request_seen;
        dst_valid   <= 1'b1;
        dst_data    <= held;
      end
    end
  end

endmodule
