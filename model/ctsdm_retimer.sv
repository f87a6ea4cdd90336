// Clock gate and re-timing flops
// pd gates the clock in the first cell and, without a clock, holds the internal reset
// high and the bit low. Both flops take their inputs on the falling edge.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_retimer (
    input  logic clk,
    input  logic pd,
    input  logic rst,    // reset pin
    input  logic lat,    // comparator decision
    output logic gclk,   // gated clock, the comparator's strobe
    output logic bitq,   // re-timed bit, selects the DAC level
    output logic rst_i   // re-timed integrator reset
);

  assign gclk = clk & ~pd;

  // The state a supply ramp under pd leaves
  initial begin
    bitq = 1'b0;
    rst_i = 1'b1;
  end

  always @(negedge gclk or posedge pd)
    if (pd) begin
      bitq <= 1'b0;
      rst_i <= 1'b1;
    end else begin
      bitq <= lat;
      rst_i <= rst;
    end

endmodule
