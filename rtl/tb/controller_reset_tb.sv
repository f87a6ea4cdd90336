// Reset test of the incremental controller: no output may be X or Z once a
// clear has been applied. Every input is driven to a known value from time
// zero. Two instances share the clock: one is cleared by reset_n, the other
// by pd alone, as after a supply ramp with pd high.
`timescale 1ns / 1ps
`default_nettype none

module controller_reset_tb;

  localparam realtime Period = 1953.125;  // 512 kHz
  localparam int Outputs = 20;  // rst, valid, result[17:0]

  logic clk = 1'b0;
  logic convert = 1'b0;
  logic bit_in = 1'b0;
  logic reset_n_a = 1'b0;
  logic pd_a = 1'b0;
  logic reset_n_b = 1'b1;
  logic pd_b = 1'b1;

  logic rst_a, valid_a, rst_b, valid_b;
  logic signed [17:0] result_a, result_b;

  incremental_controller dut_a (
      .clk(clk),
      .reset_n(reset_n_a),
      .pd(pd_a),
      .convert(convert),
      .bit_in(bit_in),
      .rst(rst_a),
      .valid(valid_a),
      .result(result_a)
  );

  incremental_controller dut_b (
      .clk(clk),
      .reset_n(reset_n_b),
      .pd(pd_b),
      .convert(convert),
      .bit_in(bit_in),
      .rst(rst_b),
      .valid(valid_b),
      .result(result_b)
  );

  always #(Period / 2) clk = ~clk;

  // Known bit pattern, high for three periods of five, changing after each
  // falling edge as the re-timer does
  int phase = 0;
  always @(negedge clk) begin
    phase = (phase + 1) % 5;
    bit_in <= #3 phase < 3;
  end

  // Output bits that were ever unknown, each counted once
  logic [Outputs-1:0] unknown_a = '0;
  logic [Outputs-1:0] unknown_b = '0;
  int checks = 0;

  function automatic logic [Outputs-1:0] unknown_bits(input logic [Outputs-1:0] value);
    for (int i = 0; i < Outputs; i++) unknown_bits[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
  endfunction

  task automatic check(input string where);
    logic [Outputs-1:0] now_a, now_b;
    now_a = unknown_bits({rst_a, valid_a, result_a});
    now_b = unknown_bits({rst_b, valid_b, result_b});
    if (now_a != '0) $display("unknown outputs of dut_a %b %s at %0t ns", now_a, where, $time);
    if (now_b != '0) $display("unknown outputs of dut_b %b %s at %0t ns", now_b, where, $time);
    unknown_a |= now_a;
    unknown_b |= now_b;
    checks++;
  endtask

  // After the clears take hold, every clock edge is a check point
  logic checking = 1'b0;
  always @(clk) if (checking) #1 check("after a clock edge");

  // Wait for a number of rising edges, then move off the edge
  task automatic rising_edges(input int count);
    repeat (count) @(posedge clk);
    #(Period / 5);
  endtask

  initial begin
    // Both clears are asserted from time zero and take hold without a clock
    #1 check("before the first clock edge");
    checking = 1'b1;

    // Clock running while cleared
    rising_edges(4);
    check("cleared with the clock running");

    // Release reset_n with pd high, then pd, with conversions requested
    convert = 1'b1;
    pd_a = 1'b1;
    rising_edges(2);
    reset_n_a = 1'b1;
    rising_edges(3);
    pd_a = 1'b0;
    pd_b = 1'b0;
    #1 check("right after pd fell");

    // Through the wake-up hold and a whole conversion
    rising_edges(12 + 256 + 4);

    // Power-down in the middle of a conversion, while the clock runs
    rising_edges(100);
    pd_a = 1'b1;
    pd_b = 1'b1;
    #1 check("right after pd rose during a conversion");
    rising_edges(5);

    // Wake-up, with pd raised again during the hold
    pd_a = 1'b0;
    pd_b = 1'b0;
    rising_edges(5);
    pd_a = 1'b1;
    pd_b = 1'b1;
    #1 check("right after pd rose during the wake-up hold");
    rising_edges(2);
    pd_a = 1'b0;
    pd_b = 1'b0;
    rising_edges(12 + 50);

    // reset_n in the middle of a conversion
    reset_n_a = 1'b0;
    reset_n_b = 1'b0;
    #1 check("right after reset_n fell during a conversion");
    rising_edges(3);
    reset_n_a = 1'b1;
    reset_n_b = 1'b1;
    rising_edges(12 + 256 + 4);

    $display("reset test: %0d check points on two instances", checks);
    $display("unknown_outputs = %0d", $countones(unknown_a) + $countones(unknown_b));
    $finish;
  end

endmodule

`default_nettype wire
