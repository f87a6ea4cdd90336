Design review
=============

The plan of the modulator was reviewed before circuit work by reviewers who had only the
specification and the plan, and again later by reading the plan against the specification.
Each row below is a failing case that was shown on paper, with its severity, the fix that the
design carries and the test or run that covers it. A run named here is a bench of the
``modulator`` sign-off configuration (``signoff run signoff/modulator.toml``) unless it says
otherwise. Where the covering part is not built yet, the row says so and the item is on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With R1 equal to Rdac, integrator 1 converts u - 2 Vos, so the OTA1 offset counts twice
       at the input. At the first offset estimate (1.5 mV sigma) the worst-case error sum was
       2.4 % FS against the 2 % limit.
     - Blocks the incremental rows
     - OTA1 sized for an offset sigma of at most 0.7 mV; the error budget carries 2 Vos.
     - ``incremental`` at every corner and over 10 mismatch samples, printing
       ``ota1_offset_mv`` beside ``error_pct_fs`` for each sample.
   * - 2
     - res_xhigh_po with MIM would spread RC about 2 : 1 over the corners, which puts ff_hot
       near the cliff of the loop's RC window.
     - Costs SNDR margin at ff_hot
     - R1, Rdac and R2 in res_high_po, RC placed at 1.10 times T/c; the summer keeps
       res_xhigh_po because only its ratios count.
     - Model ``sndr_db`` at ff_hot and ss_cold and an offline RC sweep. The model is not built
       yet, so this run is pending.
   * - 3
     - A port duty of 45 to 55 % moves the DAC edge by up to 98 ns, which costs about 2 dB at
       low RC.
     - Costs SNDR margin
     - Clock duty held to 48 to 52 %, excess delay defined as the clock high time, DAC edge
       within 5 ns of the falling edge.
     - Offline model sweep at 48 and 52 % duty (pending with the model); the row
       ``dac_edge`` holds the DAC edge within 5 ns of the falling clock edge at every corner.
   * - 4
     - A 16 Mohm R0 of poly is a distributed line behind about 1 Mohm and delivers only about
       45 % of the direct-path step by the next sample, about 9 dB of SQNR.
     - Close to blocking the SNDR rows
     - Every summing resistor shunted by a MIM capacitor in the ratio of its conductance; R0
       netlisted in at least ten segments.
     - The row ``summer_step`` holds the direct-path step sampled at T/2 to at least 0.95 of
       its final value at every corner (``summer`` bench); ``tran`` ``sndr_db``.
   * - 5
     - A 40 dB loaded gain for OTA1 is out of reach at 0.5 uA per inverter into about 2 Mohm
       per side, and is not needed.
     - A block target that fails at every corner
     - Loaded DC gain of at least 30 dB at ff_hot for both OTAs, with the loads stated.
     - ``stability`` prints ``ota1_gain_db`` and ``ota2_gain_db`` with each integrator
       loaded by its next stage.
   * - 6
     - With the re-timer clock gated by pd, its flip-flops power up at random after a supply
       ramp, and pd asserted while rst is low leaves the integrators un-reset after wake-up.
     - Undefined power-down state, wake-up margin
     - pd sets the internal reset asynchronously and forces the bit; the reset is released
       only at a falling edge after pd has fallen.
     - ``wakeup``: a supply ramp with pd high, and pd asserted while the modulator runs free
       with rst low.
   * - 7
     - With the clock running, the re-timer flip-flops, the clock net and the clock input
       buffer fill the 100 nA logic share of the power-down current.
     - Costs margin on the power-down row
     - clk gated with pd in the first cell it enters; the bench clock has 5 ns edges.
     - ``powerdown`` at ff_hot prints ``ipd_logic_na`` apart from ``ipd_analog_na``.
   * - 8
     - A 4096-cycle transistor run at the rate of the incremental budget takes about
       31 minutes, over the 30-minute aim of CI.
     - Costs the CI time aim
     - The tran record is sized from a timed run, at least 2048 cycles and at most 20 minutes.
     - Every bench prints the CPU time of its run (``cpu_s``); the figures of the whole CI run
       are in the README. The tran run took 27 minutes of one core in that run, which stays on the pending list.
   * - 9
     - Nothing held the integrators in reset until wake-up ended. A conversion requested as
       pd falls would integrate its first, most heavily weighted pulses on an unsettled OTA,
       and pd raised mid-conversion would still report a result.
     - Can break the incremental row in duty-cycled use
     - The controller takes pd, aborts and holds rst while pd is high, and holds rst for at
       least 11 more periods after pd falls.
     - ``incremental`` starts every corner and sample from power-down.
   * - 10
     - Only R0 was segmented, yet R1, Rdac and R2 also add distributed delay (about 0.2 T for
       R2) that lumped devices and an R-and-C model would hide.
     - Costs SNDR margin at ff_hot
     - R1, Rdac and R2 netlisted as series segments like R0.
     - ``tran`` ``sndr_db``; the model's step responses are pending with the model.
   * - 11
     - The wake-up figure was taken against each run's own final values, so a wrong final
       state, or a clamp stuck from the start, would pass.
     - Wake-up row can pass on a broken circuit
     - Output CM, averaged over each clock period, measured against vcm, and OTA1 current
       against a run at the same corner that was never powered down; the bench fails when
       either is outside its band in its last period.
     - ``wakeup``.
