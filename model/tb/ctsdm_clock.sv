// Bench clock of the model
// First rise at T/4 as in the transistor benches, high for duty T. Edges are placed from time
// zero on the period grid, so rounding does not pile up.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_clock (
    output logic clk
);

  real tclk = ctsdm_params::positive("tclk");
  real duty = ctsdm_params::positive("duty");

  initial begin : edges
    longint count;
    clk = 1'b0;
    #(tclk / 4);
    for (count = 0; ; count++) begin
      clk = 1'b1;
      #(tclk / 4 + (count + duty) * tclk - $realtime);
      clk = 1'b0;
      #(tclk / 4 + (count + 1) * tclk - $realtime);
    end
  end

endmodule
