// Real-number model of the second-order CT sigma-delta modulator
// The loop as in the document Architecture, section Loop filter:
//   x1 = 1/(s R1 C1) (u - v), x2 = 1/(s R2 C2) x1, y = d1 x1 + d2 x2 - d0 v,
// with each integrator's OTA, the summer's settling, the comparator strobed on the rising
// edge, the bit re-timed on the falling edge and the DAC edge dac_delay later.
// Parameters come at time zero from the file named by +params=PATH, the noise seed from
// +seed=N (default 1).
`timescale 1s / 1fs
`default_nettype none

module ctsdm_model (
    input  real  vin,  // differential input, V (full scale is +/- fs_peak)
    input  logic clk,  // 512 kHz clock; the comparator decides on the rising edge
    input  logic pd,   // power-down, active high
    input  logic rst,  // integrator reset, active high, re-timed on the falling edge
    output logic bitq  // the re-timed bit, changes after each falling edge
);

  logic step;
  logic gclk;
  logic lat;
  logic rst_i;
  real noise;
  real u;
  real vdac;
  real x1;
  real x2;
  real y;

  import ctsdm_params::check;

  initial check();

  ctsdm_timebase timebase (
      .strobe(gclk),
      .step(step)
  );

  // Input-referred noise adds at the input
  ctsdm_noise noise_source (.noise(noise));
  assign u = vin + noise;

  ctsdm_integrator #(.Stage(1)) integrator1 (
      .step(step),
      .rst(rst_i),
      .u(u),
      .vdac(vdac),
      .x(x1)
  );

  ctsdm_integrator #(.Stage(2)) integrator2 (
      .step(step),
      .rst(rst_i),
      .u(x1),
      .vdac(0.0),
      .x(x2)
  );

  ctsdm_summer summer (
      .step(step),
      .x1(x1),
      .x2(x2),
      .vdac(vdac),
      .y(y)
  );

  ctsdm_comparator comparator (
      .strobe(gclk),
      .clear(pd),
      .y(y),
      .lat(lat)
  );

  ctsdm_retimer retimer (
      .clk(clk),
      .pd(pd),
      .rst(rst),
      .lat(lat),
      .gclk(gclk),
      .bitq(bitq),
      .rst_i(rst_i)
  );

  ctsdm_dac dac (
      .bitq(bitq),
      .vdac(vdac)
  );

endmodule
