// Active-RC integrator: R (and, in stage 1, Rdac) into the OTA's virtual ground, C from
// there to the OTA's output, reset switches across C
// All quantities are differential. The caps are crossed (vgp to outn), so with the OTA
// x = A (vgp - vgn) and the node equation is C d(x + vg)/dt = (u - vg)/R - (vdac + vg)/Rdac.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_integrator #(
    parameter int Stage = 1  // 1 takes the DAC through Rdac, 2 has no DAC input
) (
    input  logic step,
    input  logic rst,   // re-timed reset, active high: the switches short C
    input  real  u,     // input at R's far end, V
    input  real  vdac,  // DAC level at Rdac's far end, V
    output real  x      // OTA output, V
);

  localparam real TwoPi = 6.283185307179586;

  // RC, one side
  real g = 1.0 / ctsdm_params::positive($sformatf("r%0d", Stage));
  real c = ctsdm_params::positive($sformatf("c%0d", Stage));
  real gdac = Stage == 1 ? 1.0 / ctsdm_params::positive("rdac") : 0.0;

  // The DAC level reaches C later than the sum node: Rdac's distributed capacitance and the
  // edge's kick through the summer's shunt capacitors delay its charge, by dac1_lag in all
  real lag = Stage == 1 ? ctsdm_params::get_or("dac1_lag", 0.0) : 0.0;
  real vdac_in = 0.0;

  always @(vdac)
    if (lag > 0.0) vdac_in <= #(lag) vdac;
    else vdac_in = vdac;

  // OTA, loaded: vout = a (e - k3 e^3) clipped at vmax, pole p, e = vg - vos
  real a = ctsdm_params::positive($sformatf("a%0d", Stage));
  real p = ctsdm_params::positive($sformatf("p%0d", Stage));
  real vmax = ctsdm_params::positive($sformatf("vmax%0d", Stage));
  real k3 = ctsdm_params::get($sformatf("k3_%0d", Stage));
  real vos = ctsdm_params::get($sformatf("vos%0d", Stage));
  real omega = TwoPi * p;

  // The input at which the output reaches its limit: vmax, or the cubic's peak
  // a (2/3) / sqrt(3 k3) at 1 / sqrt(3 k3) when that comes first. Beyond it the output holds.
  function automatic real limit_input();
    real low, high, middle;
    if (k3 > 0.0 && a * 2.0 / (3.0 * $sqrt(3.0 * k3)) <= vmax) return 1.0 / $sqrt(3.0 * k3);
    low = 0.0;
    high = k3 > 0.0 ? 1.0 / $sqrt(3.0 * k3) : vmax / a;
    repeat (200) begin
      middle = 0.5 * (low + high);
      if (a * (middle - k3 * middle * middle * middle) < vmax) low = middle;
      else high = middle;
    end
    return high;
  endfunction

  real e_limit = limit_input();
  real out_limit = a * (e_limit - k3 * e_limit * e_limit * e_limit);

  // One backward-Euler step of the OTA's pole, x' = x + h wp (ota(e') - x'), with
  // e' = w - x' - vos, written for e': G(e') = h wp ota(e') + (1 + h wp) e' = (1 + h wp)(w - vos) - x.
  // G rises with e', so the root is single: on a clipped branch when the target lies beyond
  // G at the limit (rim), else inside, where G is linear for k3 = 0. With k3 > 0 G is concave
  // for e' > 0 and convex below, so Newton from the linear root climbs to the root without
  // passing it; it stops once a step is 1e-6 of e', as the error then is about its square.
  // Implicit, as the OTA's loop (its GBW) may be far faster than the step.
  function automatic real ota_step(input real x_old, input real w_new, input real hw);
    real gain, target, rim, e, square, change;
    gain = hw * a;
    target = (1.0 + hw) * (w_new - vos) - x_old;
    rim = hw * out_limit + (1.0 + hw) * e_limit;
    if (target >= rim) return w_new - vos - (target - hw * out_limit) / (1.0 + hw);
    if (target <= -rim) return w_new - vos - (target + hw * out_limit) / (1.0 + hw);
    e = target / (1.0 + hw + gain);
    if (k3 == 0.0) return w_new - vos - e;
    repeat (50) begin
      square = e * e;
      change = (gain * (1.0 - k3 * square) * e + (1.0 + hw) * e - target) /
               (gain * (1.0 - 3.0 * k3 * square) + 1.0 + hw);
      e = e - change;
      if ((change < 0.0 ? -change : change) <= 1.0e-6 * (e < 0.0 ? -e : e) + 1.0e-18) return w_new - vos - e;
    end
    $fatal(1, "ctsdm_integrator: the OTA step did not converge");
  endfunction

  // State: w across C and the OTA output x; vg = w - x
  real w = 0.0;
  real t_last = 0.0;
  real u_held = 0.0;
  real vdac_held = 0.0;
  logic rst_held = 1'b1;

  initial x = 0.0;

  always @(step or u or vdac_in or rst) begin : advance
    real now, h;
    now = $realtime;
    h = now - t_last;
    if (h > 0.0) begin
      t_last = now;
      // C takes the current into the virtual ground vg = w - x, with the inputs held since
      // the last update; the reset shorts it
      w = rst_held ? 0.0 : w + h * ((u_held - w + x) * g - (vdac_held + w - x) * gdac) / c;

      // The OTA's output follows a (vg - vos) through its pole
      x = ota_step(x, w, h * omega);
    end
    u_held = u;
    vdac_held = vdac_in;
    rst_held = rst;
    if (rst_held) w = 0.0;
  end

endmodule
