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
     - Every summing resistor shunted by a MIM capacitor in the ratio of its conductance. R0 is
       four res_xhigh_po segments a side, joined by metal in the drawn summer, so the extracted
       summer carries its distributed capacitance (item 22 below). Ten segments once gave false
       operating points at kilovolts (Design failures, "False operating points fed by the
       summer's resistor chains"); the four segments of 551 um hold their inner nodes between
       the DAC level and the sum node at every corner.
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
     - The benches read the output CM at the core's ports and, since the macro was drawn, the
       wake-up bench reads the vdda pin's current (item 24); before, integrator 1's core had a
       supply branch of its own in the netlist. Mirror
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

Review of the built design
--------------------------

The design with every row of the specification built, and integrator 1's core drawn, was read
and partly run by a designer who had no part in it, and the README's two commands were tried on
a fresh clone. The items keep the numbers of that review, 15 to 26, which follow on from the
table above but are numbered apart from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 15
     - After a clone, ``make tran`` stopped with "there is no file
       build/layout/integrator_core.gds": the main job did not build the layout it simulates.
     - The main job fails for a new user
     - ``make tran`` depends on ``layout``, which draws every leaf in ``LAYOUT_CELLS`` by one
       pattern rule, each in its own folder.
     - ``make tran`` on a fresh clone with an empty HOME; ``.ci/run`` on a fresh clone runs
       ``make test``.
   * - 16
     - The comparator decides in 0.8 ns at ff_hot, within one or two forced steps of the
       clock, and only the internal reset was guarded in the long benches, so a decision that
       depended on the step would have gone unseen.
     - Could void any transistor figure
     - The tran, incremental and model conversion runs count the latch output's changes
       later than 400 ns (the comparator's decision budget) after a rising clock edge.
     - Rows ``latch_quiet_tran``, ``latch_quiet_incremental`` and
       ``latch_quiet_model_conversion``, zero at every corner. ``make step-check`` (outside
       CI) runs the ff_hot conversion at the bench's settings and at reltol 1e-4 with 0.2 ns
       steps from 1 to 10 ns after every rising edge: on the netlists of commit aac0ca1 with
       integrator 2's core as a schematic, 8 of 256 bits differ
       (bits 28 to 31 read 1001 against 0110, and four more at 55 to 59), each a local
       reordering of the same pulses, so both give code 13108 (0.0012 % FS), and neither run
       has a late latch change. The sum was not saved, so it was not checked how close to zero
       those decisions were.
   * - 17
     - The model was compared with transistors only at DC, and read 2.6 dB above them on the
       tran record at tt, unexplained.
     - The binding SNDR row rests on the model
     - The model bench replays the transistor conversion's bits through the model's loop
       filter, restarting both integrators from the transistor outputs at each strobe, and
       compares the sampled sum. This showed that the DAC's charge reaches C1 about 140 ns
       (tt) to 180 ns (ss_cold) later than the model had it, from Rdac's distributed
       capacitance and the edge's kick through the summer's shunt capacitors. The model now
       takes a fitted ``dac1_lag``, which cut the rms difference from 12.2 to 3.5 % of the DAC
       step at tt. The SNDR gap is the transistor loop's third harmonic (-64.7 dBc at ss_cold
       against -75.6 dBc in the model), whose source is not located yet.
     - Row ``dynamic_agreement`` (at most 10 % of the DAC step, every corner); the gap stands
       in the pending list as ``model-distortion``.
   * - 18
     - On 2048 periods the SNDR counted 10 of the 16 in-band bins as noise, about 2 dB low for
       white noise.
     - Optimistic short-record figures
     - Bins hidden by DC and the tone's lobe take the mean of the nearest counted bins, so the
       noise stands for every in-band bin. The model's dynamic-range sweep uses 8192 periods a
       level (71.81 dB at tt against 72.06 dB on 16384 and 70.28 dB on 2048, tt parameter
       file).
     - ``tests/test_spectrum.py``: white noise of known level in 200 records of 2048 periods
       reads within 0.5 dB (the old count read -2.2 dB).
   * - 19
     - In power-down the DAC still connected the references through Rdac and R1 to the input,
       about 84 nA (an estimate) that no figure showed.
     - Hidden power-down current
     - Each of the DAC's four switch groups has its own gate drive from the re-timer (two NAND2
       with pdib and two inverters), so pd opens every switch. The ports table states what
       ibias and the references carry in power-down.
     - Row ``reference_powerdown`` (vrefp and vrefn together at most 1 nA at ff_hot, powerdown
       bench): 0.0021 nA in the CI run on commit ecd0c72, every leaf extracted.
   * - 20
     - At ss_cold the top mirror sits about 40 mV above its compliance point and a vcm 30 mV
       high starves it; no bench varied vcm.
     - The headroom rule unproven over the vcm range
     - vcm is stated as 0.60 V +-15 mV and is a parameter of the stability bench
       (``vcm_ref``).
     - Rows ``cmfb_margin_vcm_ends``, ``cmfb_margin_2_vcm_ends``,
       ``integrator_margin_vcm_ends``, ``cm_settled_1_vcm_ends``, ``cm_settled_2_vcm_ends``,
       ``top_mirror_headroom_vcm_ends`` and ``bottom_mirror_headroom_vcm_ends`` at ss_cold
       with vcm at 0.585 V and 0.615 V.
   * - 21
     - The summer's shunt capacitors had their bottom plates on the sum nodes.
     - Adds about 50 fF of plate to each sum node once drawn
     - The six capacitors are turned: top plates on sump and sumn, bottom plates on x1, x2
       and the DAC nodes.
     - ``summer`` at tt: direct-path step 0.998 after the turn; the drawn summer comes with
       the rest of the loop.
   * - 22
     - Review row 4 said R0 is ten segments; it was one device.
     - A stale record
     - R0 is four series segments a side, drawn in the summer's array with metal joints, so its
       extraction carries the distributed capacitance at three inner nodes. Four segments give
       the step of ten within 0.2 % (tt and ff_hot, schematic). The charge that R0's own
       capacitance takes cost about 7 % of the step once the bench started settled (Design
       failures, "Summer step measured from an unsettled start"), so C0 is 11 % above the
       conductance ratio. Row 4 updated.
     - Row ``summer_step`` on the extracted summer: 1.000, 1.008 and 0.995 at tt, ss_cold and
       ff_hot in the CI run on commit ecd0c72.
   * - 23
     - tran at ss_cold already took 1268 s of its 1200 s, and every drawn leaf adds devices.
     - Breaks the CPU budget
     - Dummies drawn as poly stripes, OTA2's inverters in the fewest even fingers, and the
       benches simulate each leaf's extraction with its parallel fingers merged into one device
       of nf fingers (Design failures, "Extracted fingers too slow to simulate").
     - CI run on commit ecd0c72, every leaf extracted: tran 1052, 1121 and 962 s at tt, ss_cold
       and ff_hot; the whole run 37 minutes and 10,765 s of CPU on 8 cores.
   * - 24
     - One supply ring hides the bias current of the wake-up row, and extraction renames
       internal probes.
     - Voids the wake-up row on the drawn macro
     - The macro has vdda (analog blocks and the comparator) and vddd (the re-timer) with one
       vss. The wake-up bench reads the vdda current, averaged over each clock period, against a
       run that was never powered down, and every probed net (x1p, x1n, x2p, x2n, vg1p, vg1n,
       sump, sumn, rsti, latp) is labelled in the top cell.
     - Row ``wakeup`` of the macro's configuration, on the whole macro extracted flat.
   * - 25
     - OTA2's top mirror drawn on 16/4 fingers would raise its current 3.2 % and move the
       settled CM about 2.6 mV.
     - Reaches the 5 mV CM row at ff_hot under mismatch
     - integrator2_core draws the top mirror as sixteen fingers of 15.5/4 um, as netlisted,
       in rows of its own.
     - LVS of ``integrator2_core``; rows ``cm_settled_2`` and ``cm_settled_2_mismatch`` on
       the extracted core.
   * - 26
     - A length change mid-window runs a window of the wrong length; the words at 512 periods;
       the residual at 64; a floating swap pin.
     - Wrong codes in the planned modes
     - Not built yet: the modes come after the macro is drawn.
     - Pending (``review-26``).
