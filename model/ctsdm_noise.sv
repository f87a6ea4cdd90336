// Input-referred noise of the modulator
// White noise held for one clock period: samples of sigma held for tclk have a flat
// one-sided density of 2 sigma^2 tclk far below 1 / tclk, so sigma = rms / sqrt(2 B tclk)
// gives noise_in_rms in the band B. The seed comes from +seed=N.
`timescale 1s / 1fs
`default_nettype none

module ctsdm_noise (
    output real noise
);

  localparam real Band = 4.0e3;  // the signal band of noise_in_rms

  real tclk = ctsdm_params::positive("tclk");
  real rms = ctsdm_params::non_negative("noise_in_rms");
  real sigma = rms / $sqrt(2.0 * Band * tclk);

  initial begin : samples
    integer seed;
    longint count;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noise = 0.0;
    count = 0;
    // Without noise the source stays at zero and raises no events
    if (sigma > 0.0) forever begin
      noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      count++;
      #(count * tclk - $realtime);
    end
  end

endmodule
