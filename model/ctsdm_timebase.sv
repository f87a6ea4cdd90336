// Time steps of the model
// Every block integrates from its last update to now whenever step toggles or one of its
// inputs changes, holding its inputs over that interval. step toggles on a fixed grid of
// tclk / steps_per_period and at every comparator strobe, so the sum is up to date when
// the comparator samples it.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_timebase (
    input  logic strobe,
    output logic step
);

  real steps = ctsdm_params::get_or("steps_per_period", ctsdm_params::StepsPerPeriod);
  real dt = ctsdm_params::positive("tclk") / steps;

  // The grid counts from time zero, so rounding does not pile up
  initial begin : grid
    longint count;
    if (!(steps >= 8.0)) $fatal(1, "ctsdm_timebase: steps_per_period = %g, at least 8 are needed", steps);
    step = 1'b0;
    count = 0;
    forever begin
      count++;
      #(count * dt - $realtime);
      step = ~step;
    end
  end

  always @(posedge strobe) step = ~step;

endmodule
