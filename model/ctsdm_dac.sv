// Resistive NRZ DAC: +vdac for a 1, -vdac for a 0, dac_delay after the bit changes
`timescale 1s / 1fs
`default_nettype none

module ctsdm_dac (
    input  logic bitq,
    output real  vdac  // differential level at Rdac's and R0's far ends, V
);

  real level = ctsdm_params::positive("vdac");
  real delay = ctsdm_params::non_negative("dac_delay");

  initial vdac = -level;

  always @(bitq) vdac <= #(delay) bitq === 1'b1 ? level : -level;

endmodule
