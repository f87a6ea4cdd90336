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
     - Model ``sndr_db`` at ff_hot and ss_cold, pending with the model bench, and the offline
       sweep of RC from 0.75 to 1.3 (``make model-sweep``, document Model sweep), run so far
       on the ideal parameter file only.
   * - 3
     - A port duty of 45 to 55 % moves the DAC edge by up to 98 ns, which costs about 2 dB at
       low RC.
     - Costs SNDR margin
     - Clock duty held to 48 to 52 %, excess delay defined as the clock high time, DAC edge
       within 5 ns of the falling edge.
     - Offline model sweep at 48, 50 and 52 % duty (``make model-sweep``, document Model
       sweep), run so far on the ideal parameter file only; the row ``dac_edge`` holds the DAC
       edge within 5 ns of the falling clock edge at every corner.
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
       OTA1 runs at 1 uA per inverter in a cell of its own (``ota1``), OTA2 at 0.5 uA, and
       integrator 2 has 0.4 pF to vss at each output for its CM loop.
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
   * - 12
     - The wake-up and stability benches read OTA1's current and the OTA's inner nets by
       device and net names that an extracted netlist renumbers, so on the extracted core they
       stopped with a missing vector.
     - Blocks the wake-up and CMFB rows on the extracted layout
     - Integrator 1's core has a supply branch of its own (``vddc`` of ``modulator_rails``),
       and the benches read its current there and the output CM at the core's ports. Mirror
       drops are printed from integrator 2, which stays a schematic.
     - ``wakeup``, ``core_wakeup`` and ``stability`` on the extracted core in the
       ``integrator_core`` and ``modulator`` configurations.
   * - 13
     - The CMFB steered 0.38 of the 0.95 uA bottom current, so the settled CM sat 5 to 6 mV
       from vcm at ss_cold and up to 26 mV over mismatch samples, outside the wake-up band.
       ``core_wakeup`` also passed a sample whose last period was 15.7 mV off.
     - Blocks the wake-up row on some parts
     - The CMFB steers the whole bottom sink, with 8/8 um fingers and lvt sense pairs.
       ``core_wakeup`` reports the whole record when the CM is outside its band in the last
       period. Each top mirror has one finger in 32 off (31 of 32 in OTA2, 62 of 64 in
       OTA1), which cancels the sink's 3 %
       shortfall at its 190 mV drain (2.6 mV of settled CM error at tt before).
     - Rows ``cm_settled_1``, ``cm_settled_2`` at every corner and their ``_mismatch`` rows
       over 10 samples at every corner (``stability``).
   * - 14
     - The stability bench's servo had a railed solution with the servo at +11 V, where the
       loop has no crossing and the run is void.
     - Voids the margin rows on some samples
     - The servo's correction is bounded to 25 mV a side, and its sign, which was positive,
       now closes a negative loop, so the balanced point is the only solution found.
     - Rows ``servo_balanced_mismatch`` and ``cmfb_margin_mismatch`` at ss_cold over 10
       samples.
   * - 15
     - No figure showed that the top and bottom mirrors keep their current with 100 mV across
       them at ss_cold, where the stack has the least headroom.
     - The specification's headroom rule unproven
     - PMOS mirrors of 8/4 um fingers at 31 nA each. The bottom sink is steered by the CMFB,
       since no NMOS device of the kit keeps 98 % at 100 mV and 0 C.
     - ``mirror`` at ss_cold (rows ``top_mirror_compliance`` and
       ``bottom_mirror_compliance``, the latter unmet and recorded out of reach);
       ``stability`` prints both drops of OTA2 at every corner.
   * - 16
     - At ss_cold the re-timer's reset flop flipped on a rising clock edge in the tran run, so
       the internal reset rose mid-record and the SNDR fell to 37.6 dB.
     - Voids the transistor SNDR at ss_cold
     - The flip was in the simulator only: one 2.1 ns step spanned the comparator's late
       decision. The bench clock has a flat corner every 2 ns for 30 ns after each rise.
     - Row ``reset_quiet`` on ``tran`` at every corner.
   * - 17
     - At ff_hot the transistor SNDR was 56.3 dB, against 63.1 dB at tt, which leaves no room
       for the circuit noise under 55 dB.
     - Blocks the SNDR row at ff_hot once noise is added
     - The summer's sum nodes fed 0.47 of x2 back into x1 (and x1 into x2) through Rf1 and
       Rf2. Crossed 4.54 Mohm branches between the integrator outputs cancel it, and C1 and C2
       are 9 % larger, placing RC at 1.20 T/c.
     - Row ``sndr_every_corner`` on ``tran`` (at least 58 dB) at every corner.
