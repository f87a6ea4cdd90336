// Feedforward summer at the comparator's input: y = d1 x1 + d2 x2 - d0 vdac
// y is the sum node's differential voltage (sump - sumn), and d1, d2 and d0 are the node's
// shares of x1, x2 and the DAC level (their conductances over the node's total). The shunt
// capacitors, in the ratio of the conductances, carry a step to the node at once, and the
// node settles to the resistive sum with tau_sum. The part s0 that arrives at once is set
// so that a DAC step sampled T/2 later stands at step_half of its final value:
// 1 - (1 - s0) exp(-T / (2 tau_sum)) = step_half.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_summer (
    input  logic step,
    input  real  x1,    // integrator 1 output, V
    input  real  x2,    // integrator 2 output, V
    input  real  vdac,  // DAC level, V (the direct path is crossed, so it subtracts)
    output real  y      // comparator input, V
);

  real d1 = ctsdm_params::get("d1");
  real d2 = ctsdm_params::get("d2");
  real d0 = ctsdm_params::get("d0");
  real tau = ctsdm_params::non_negative("tau_sum");
  real half = ctsdm_params::get("step_half");
  real tclk = ctsdm_params::positive("tclk");
  real s0 = tau > 0.0 && half != 1.0 ? 1.0 - (1.0 - half) * $exp(tclk / (2.0 * tau)) : 1.0;

  // settling part of the node, the resistive sum it settles to, and the decay over the last
  // interval (most intervals are one grid step, so the exponential is kept)
  real lag = 0.0;
  real sum = 0.0;
  real t_last = 0.0;
  real interval = 0.0;
  real decay = 1.0;

  initial begin
    if (!(s0 >= 0.0 && s0 <= 2.0))
      $fatal(1, "ctsdm_summer: step_half = %g and tau_sum = %g ask for a first step of %g, not a first-order node",
             half, tau, s0);
    y = 0.0;
  end

  always @(step or x1 or x2 or vdac) begin : advance
    real now;
    if (tau > 0.0) begin
      now = $realtime;
      if (now > t_last) begin
        if (now - t_last != interval) begin
          interval = now - t_last;
          decay = $exp(-interval / tau);
        end
        lag = sum + (lag - sum) * decay;
        t_last = now;
      end
      sum = d1 * x1 + d2 * x2 - d0 * vdac;
      y = s0 * sum + (1.0 - s0) * lag;
    end else begin
      y = d1 * x1 + d2 * x2 - d0 * vdac;
    end
  end

endmodule
