// StrongARM comparator with its SR latch
// It samples the sum on the rising strobe and its latch shows the decision cmp_delay
// later; pd clears the latch.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_comparator (
    input  logic strobe,  // gated clock
    input  logic clear,   // pd
    input  real  y,       // summer output, V
    output logic lat      // decision: 1 when y is above the offset
);

  // Sample 1 ps after the strobe, when every block has advanced to it
  localparam real Aperture = 1.0e-12;

  real offset = ctsdm_params::get("cmp_offset");
  real delay = ctsdm_params::non_negative("cmp_delay");

  initial lat = 1'b0;

  always @(posedge strobe) begin : decide
    logic decision;
    #(Aperture);
    decision = y > offset;
    lat <= #(delay > Aperture ? delay - Aperture : 0.0) decision;
  end

  always @(clear) if (clear) lat <= 1'b0;

endmodule
