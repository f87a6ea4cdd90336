// Incremental conversion controller
`timescale 1ns / 1ps
`default_nettype none

module incremental_controller #(
    parameter int Length = 256,
    parameter int WakePeriods = 11,
    parameter int ResetPeriods = 2
) (
    input  logic clk,
    input  logic reset_n,
    input  logic pd,
    input  logic convert,
    input  logic bit_in,
    output logic rst,
    output logic valid,
    output logic signed [17:0] result
);

  localparam int SyncStages = 2;
  localparam int WakeHold = WakePeriods - SyncStages;
  localparam int HoldWidth = $clog2(WakeHold + 1);
  localparam int CountWidth = $clog2(Length);

  // Both pd and reset_n clear everything at once, without a clock. Their
  // release is re-timed by the synchronizer, and the other registers only
  // move once it reads ready, so the release never races a clock edge.
  logic clear_n;
  assign clear_n = reset_n & ~pd;

  // Re-time the release of the clear
  logic [SyncStages-1:0] sync;
  logic ready;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= '0;
    else sync <= {sync[SyncStages-2:0], 1'b1};
  end

  assign ready = sync[SyncStages-1];

  // Sequence and decimation
  logic rst_q;
  logic valid_q;
  logic signed [17:0] result_q;
  logic converting;
  logic [HoldWidth-1:0] hold;
  logic [CountWidth-1:0] count;
  logic signed [9:0] acc1;
  logic signed [16:0] acc2;
  logic signed [9:0] acc1_next;
  logic signed [16:0] acc2_next;

  assign acc1_next = acc1 + (bit_in ? 10'sd1 : -10'sd1);
  assign acc2_next = acc2 + 17'(acc1_next);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      converting <= 1'b0;
      hold <= HoldWidth'(WakeHold);
      count <= '0;
      acc1 <= '0;
      acc2 <= '0;
      rst_q <= 1'b1;
      valid_q <= 1'b0;
      result_q <= '0;
    end else if (ready) begin
      valid_q <= 1'b0;

      if (converting) begin
        acc1 <= acc1_next;
        acc2 <= acc2_next;
        count <= count + 1'b1;

        // Close the window on the edge that samples the last bit
        if (count == CountWidth'(Length - 1)) begin
          converting <= 1'b0;
          rst_q <= 1'b1;
          hold <= HoldWidth'(ResetPeriods - 1);
          valid_q <= 1'b1;
          result_q <= 18'(acc2_next) * 18'sd2 - 18'(acc1_next);
        end
      end else if (hold != '0) begin
        hold <= hold - 1'b1;
      end else if (convert) begin
        converting <= 1'b1;
        count <= '0;
        acc1 <= '0;
        acc2 <= '0;
        rst_q <= 1'b0;
      end
    end
  end

  // Gate outputs with the clear
  // An async clear that is already asserted at time zero raises no edge, so
  // the outputs are forced here as well to keep them known before any clock.
  assign rst = rst_q | ~clear_n;
  assign valid = valid_q & clear_n;
  assign result = clear_n ? result_q : '0;

endmodule

`default_nettype wire
