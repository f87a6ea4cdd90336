Design failures
===============

Each entry is a failure met while the design was built, with its symptom, cause, fix and the
run that showed it. Runs named ``dev`` were made with a working configuration that lists the
block's own benches (``signoff sim``); the decks of those benches are in ``benches/``.

PMOS threshold too high for the headroom rule
---------------------------------------------
:Symptom: Vsg of the inverter PMOS was 1.11 V at 0.5 uA (12/5.4 um, body at vdd), which
   capped vcm at 0.41 V at ss_cold.
:Cause: pfet_01v8 threshold rises with channel length, and the body sat at vdd above the
   source.
:Fix: a wide, short device (90/0.72 um) with its body tied to the OTA's own top node; Vsg is
   now 0.888 V at ss_cold.
:Run: operating-point characterisation of the inverter at 0.5 uA at tt, ss_cold and ff_hot.

Loaded OTA gain short of 30 dB at ff_hot
----------------------------------------
:Symptom: the stability bench gave 29.06 dB of loaded DC gain for OTA1 at ff_hot.
:Cause: at 0.5 uA per inverter the transconductance is about 21 uS (gm/Id about 24 /V for
   the NMOS and 19 /V for the PMOS, where 30 uS had been assumed), and the load is about
   0.65 uS per side at ff_hot, so even an ideal output resistance would not reach 30 dB.
:Fix: tried a cross-coupled lvt pair for negative conductance. At ss_cold it gave a second
   DC solution with both outputs latched near the supply, so it was removed. The figure
   stands at 29.3 dB at ff_hot and the item is open.
:Run: ``stability`` at ff_hot.

CM error of the integrators
---------------------------
:Symptom: output common mode 22.6 mV away from vcm at ff_hot.
:Cause: the CMFB steered only 0.15 uA, a DC loop gain of about 8 dB, and narrow-width effects
   skewed the mirror ratios (the CMFB tail gave 0.196 uA for 0.15 uA).
:Fix: mirrors built from unit devices, steered share raised to about 0.47 uA with the fixed
   bottom share lowered to match. The CM error is now within -8 to +4.6 mV at every corner.
:Run: ``stability`` and ``core_wakeup`` at tt, ss_cold and ff_hot.

CMFB tail starved at ss_cold
----------------------------
:Symptom: 47 mV across the CMFB tail device at ss_cold.
:Cause: the 4/2 um sense pair needed a Vsg of 0.97 V.
:Fix: a 12/1 um sense pair.
:Run: operating point of integrator 1 at ss_cold.

OTA1 offset sigma above its target
----------------------------------
:Symptom: 1.14 mV sigma over 10 mismatch samples, where the kit's threshold mismatch
   coefficients predict 0.70 mV for the drawn gate areas.
:Cause: that figure came from a netlist with 64 um2 NMOS inputs and the earlier CMFB, and it
   was not rerun there. The 10 samples of the incremental bench on a later netlist gave
   0.62 mV, so the two estimates were of different circuits.
:Fix: the NMOS inputs are now 32/4 um (128 um2). ``core_offset`` over its 10 samples at tt
   gives a standard deviation of 0.50 mV (mean -0.42 mV, rms 0.63 mV) on the current netlist.
:Run: ``signoff sim signoff/modulator.toml core_offset --corner tt --samples 10``.

Direct-path step short of 0.95
------------------------------
:Symptom: ``step_ratio`` 0.939 at tt.
:Cause: the kit's poly resistors carry their own capacitance to substrate, about 0.24 pF at
   the sum node, so the capacitor ratio no longer matched the conductance ratio.
:Fix: R0's shunt capacitor raised from 0.154 pF to 0.170 pF. The ratio is now 1.000 to 1.011
   at every corner.
:Run: ``summer`` at tt, ss_cold and ff_hot.

DAC switch resistance too high at ss_cold
-----------------------------------------
:Symptom: 18 kohm on the vrefp path at ss_cold (0.9 % of Rdac) with standard-threshold gates.
:Cause: at 0.77 V, 1.62 V supply, ss and 0 C, both devices of the gate are near threshold.
:Fix: lvt transmission gates (nfet 6/0.5, pfet 6/0.35). The worst case is now 1.36 kohm.
:Run: switch resistance characterisation of the DAC at tt, ss_cold and ff_hot.

Operating points of the block benches
-------------------------------------
:Symptom: in the first whole sign-off run the stability bench found no unity-gain crossing at
   ss_cold, and the summer bench saw no DAC edge at tt and ss_cold.
:Cause: both operating points were false. In the stability bench the bench servo that trims
   integrator 1's input had a railed solution (servo at 10.7 V, OTA1 starved), and in the
   summer bench res_xhigh_po put the sum nodes near -13.9 kV.
:Fix: ``.nodeset`` at the balanced state on the integrator, servo, sum and DAC nodes of those
   two benches. The circuits are unchanged.
:Run: ``stability`` and ``summer`` at tt, ss_cold and ff_hot.

Sum sampled inside the strobe kick
----------------------------------
:Symptom: the first summer bench gave ``step_ratio`` 0.82 at ff_hot.
:Cause: the bench read the sum at the clock crossing, inside the comparator's kickback.
:Fix: the bench samples 3 ns before each clock crossing, where the comparator decides.
:Run: ``summer`` at ff_hot.

Controller outputs unknown before the first clock
-------------------------------------------------
:Symptom: in an Icarus run with pd already high at time zero, rst, valid and result stayed
   unknown until the first clock edge.
:Cause: an asynchronous clear that is active at time zero raises no edge.
:Fix: rst, valid and result are also gated by the clear.
:Run: Icarus test of the controller from power-down.

Latches flipped in the transistor run
-------------------------------------
:Symptom: the first whole-circuit run at tt gave an SNDR of 18.7 dB with a flat, unshaped
   spectrum, and the first incremental conversions read 0.14 FS for a 0.2 FS input while the
   DAC averaged the right value. The internal reset rose for single periods with the rst pin
   low, and the bit changed on rising clock edges.
:Cause: ngspice took single steps of about 1 ns across the start of each clock edge, and in
   such a step it converged to a solution in which the flip-flops of the re-timer and the
   comparator's SR latch had changed state, some nodes above the supply, with no clock yet at
   the cells. A deck with a 2 ns maximum step, or with reltol = 1e-4, showed no flip, at two
   to four times the run time. The kit's plain cell netlists (no junction areas, no wiring)
   flipped most often.
:Fix: the kit cells are simulated from their extracted layouts, the charge tolerance is
   1e-15 C, and the bench clock's 5 ns ramp is written as five straight pieces, whose corners
   keep the step short through each edge. A 150-period run then showed no bit change on a
   rising edge, against five before. The tran bench prints the peak of the internal reset
   over its record (``reset_peak_v``) so that a recurrence shows. The incremental bench, where
   d_cosim runs beside the circuit, had been given back the default truncation tolerance
   that XSPICE lowers to 1, for speed. It then showed six such changes at ss_cold (an error of
   2.0 % FS), eight with Gear integration, and with reltol = 2e-4 none at ss_cold but a
   numerical overflow in a res_xhigh_po segment at ff_hot. It now runs with ngspice's own
   setting for XSPICE decks, which gave no change on a rising edge and errors of 0.14 and
   0.13 % FS at ss_cold and ff_hot, at about twice the run time.
:Run: ``tran`` at tt and ss_cold with the re-timer nodes saved, 36 to 1000 periods, and
   ``incremental`` at ss_cold, one run for each simulator setting tried.

Comparator latch metastable in power-down
-----------------------------------------
:Symptom: ``powerdown`` gave 66 uA at ff_hot, 49 uA of it analog.
:Cause: with the clock gated, the StrongARM rests in reset with both outputs low, which is the
   hold state of its NOR latch. The latch started from the operating point at its metastable
   point, about 0.85 V, and nothing moved it, so both latch gates and the re-timer's input
   stage drew crowbar current.
:Fix: the latch's set gate is a NOR3 with pd as its third input, so power-down clears it.
   ``powerdown`` now gives 5.1 nA at ff_hot.
:Run: ``powerdown`` at ff_hot.

Integrator output CM pulled by the differential swing
-----------------------------------------------------
:Symptom: with the modulator running after wake-up, the CM of integrator 2 settled 25 mV
   below vcm, so the wake-up figure never came within its 10 mV band.
:Cause: the CMFB sensed both outputs with one weak-inversion pair sharing a tail with the vcm
   pair. The sum of two exponentials rises with the differential swing, so the loop moved the
   CM to balance it.
:Fix: one PMOS pair for each output against vcm, each with its own tail, so the two pairs move
   in opposite directions and cancel. The tails are one 0.125 uA unit each, and the control
   diode two units, so the steered current is unchanged. A first cut with half-width tails
   left the static CM 20 to 31 mV low, since narrow devices do not mirror in proportion.
:Run: ``wakeup`` and ``core_wakeup`` at tt, ss_cold and ff_hot.

xhigh_po summer dominates the transistor run time
-------------------------------------------------
:Symptom: a 52-period run of the whole circuit took 28.6 s, 0.55 s a period, so a 4096-period
   record would exceed the 20-minute budget of the tran bench.
:Cause: the kit's res_xhigh_po model is a nonlinear behavioural resistor, and the summer has
   60 segments of it. The same run with those segments in res_high_po took 9.1 s.
:Fix: res_xhigh_po is kept for area, since only the summer's ratios count. The tran record is
   2048 periods with a Hann window, and the run's maximum step is 200 ns.
:Run: ``tran`` at tt with a short record.

NMOS mirror compliance at 100 mV
--------------------------------
:Symptom: a plain nfet_01v8 mirror unit at ss_cold carries only 96 to 97.5 % of its
   200 mV current when 100 mV is across it, for L from 2 to 16 um and currents from 30 to
   500 nA. nfet_01v8_lvt gives 96.3 to 97.0 % and nfet_g5v0d10v5 at most 94.6 %. pfet_01v8
   fingers of 8/4 um reach 98.2 % at 31 nA.
:Cause: subthreshold drain dependence that does not fall with channel length in the kit's
   models, on top of the 1 - exp(-Vds/Ut) term, which alone costs 1.4 % at 0 C.
:Fix: the CMFB steers the whole bottom sink, so its current is set by the CM loop and its
   compliance shows only as CM error (rows ``cm_settled_1`` and ``cm_settled_2``). The PMOS
   mirrors are fingers of 8/4 um. The ``mirror`` bench gives 98.19 % for the top mirror and
   97.36 % for the bottom sink at ss_cold. The row ``bottom_mirror_compliance`` stays unmet
   with its three attempts recorded.
:Run: single-device operating points of a diode and its mirror at ss_cold, outside
   sign-off, and ``mirror`` at ss_cold.

Railed solution of the bounded stability servo
----------------------------------------------
:Symptom: with the servo's correction bounded to 25 mV a side and a 1 Gohm leak on its node,
   the stability bench at tt settled with the servo at its bound, integrator 2 railed
   (1.78 V and 0.02 V) and no CMFB unity-gain crossing. The current circuit, started
   from that state, stayed there too.
:Cause: the servo had the wrong sign. A positive step at the input moves o2 up through the two
   inverting integrators, and the servo integrated o2p - o2n back into the input with a
   positive sign, so the balanced point was an unstable equilibrium that the operating point
   found only from its nodeset.
:Fix: the servo integrates o2n - o2p. The bench then converges to the balanced point from a
   railed start, from the balanced start and with no nodeset, so the nodeset was removed. The
   rows ``servo_balanced_mismatch`` and ``cmfb_margin_mismatch`` hold it at ss_cold over 10
   samples.
:Run: ``stability`` at tt with nodesets at both railed states, outside sign-off, then
   ``stability`` at every corner with its samples.

CM error above half the wake-up band
------------------------------------
:Symptom: with the whole bottom sink steered, the settled output CM sat 3.9 to 6.0 mV above
   vcm at the three corners.
:Cause: the sink runs with 140 to 190 mV on its drain and its diode with about 0.45 V, and the
   drain dependence of the kit's NMOS takes about 5 % of its current. The CM loop's
   transconductance is close to I/(2 n Ut) of the sink current whatever the CMFB's own current,
   so such an error moves the CM by about 5 % of 73 mV.
:Fix: a bleed device taking half the sense current out of cmctl raised the loop gain three
   times and cut the error to 1.7 mV, but the CMFB phase margin fell to 14 to 25 deg, so it was
   removed. The sink and the CMFB diodes are now 8/8 um fingers, the sense drains go into a
   twin of the control diode, the sense pairs are lvt so the tails keep their headroom at
   ss_cold, and the NMOS inputs are wider, which lifts the sink's drain by about 20 mV. The
   nominal error is now 1.6 to 2.7 mV. Over the 10 samples it stays within 4.71 mV for
   integrator 2 (schematic) but reaches 5.71 mV at tt and 5.86 mV at ss_cold for integrator 1
   (extracted core, 2 and 3 samples outside 5 mV), so ``cm_settled_1_mismatch`` is pending.
   Trimming the diodes to L = 8.3 um, to cancel the sink's 3.6 % shortfall, was stopped by the
   layout, which draws the sink and both diodes from one unit finger.
:Run: ``stability`` at tt, ss_cold and ff_hot after each step, then with its samples.

Wake-up slowed by the mirror gates
----------------------------------
:Symptom: ``core_wakeup`` gave 18.1 us at tt for the core current to settle within 2 %.
:Cause: the 8/4 um PMOS fingers put about 7 pF on pbias across both integrators, and the
   0.5 uA reference branch slews it from vdd at about 0.07 V/us.
:Fix: a PMOS kick pulling pbias down gave 10.4 us at tt but stopped near its threshold at
   ss_cold (20.8 us there). The kick is now an NMOS driven by an inverter. A replica PMOS of
   two fingers against a 31 nA sink holds the inverter's input low until the mirrors carry
   their current, and the kick is open in power-down. ``core_wakeup`` gives 5.2 to 5.5 us
   for the current and 2.5 to 2.7 us for the CM.
:Run: ``core_wakeup`` at tt, ss_cold and ff_hot.

Supply-current ringing in the wake-up benches
---------------------------------------------
:Symptom: the core current of ``core_wakeup`` at ss_cold alternated by 3.5 % from one 10 ns
   step to the next, long after settling, so the 2 % band was left at 25.8 us.
:Cause: the trapezoidal rule rings on the current of a supply branch loaded by large gate
   capacitance. The node voltages were steady.
:Fix: both wake-up benches read the core current through a 50 ns RC filter, which only delays
   the settling they report.
:Run: ``core_wakeup`` at ss_cold with the core current and pbias written out.

False operating points of the summer
------------------------------------
:Symptom: ``core_wakeup`` at ss_cold started with both integrator outputs at 3.3 V and
   2.9 mA in the core. Tran runs at tt and ss_cold and the incremental run at tt started with
   the sum nodes between -13.6 kV and +1.6 kV, and the incremental conversion read -1 FS.
   Stability samples at every corner gave railed outputs, void margins or an overflow
   (``4.71885e+177, 2 out of range for ^``) in the kit's resistor expression.
:Cause: the kit's res_xhigh_po is a voltage-dependent resistor that turns negative at a few
   hundred volts a segment, so the summer has DC solutions with its sum nodes at kilovolts.
   The crossed branches made them easier to reach, since they close a loop of resistors only.
   A nodeset of the sum nodes, starting with gmin stepping, and source stepping each helped on
   some runs and failed on others. Source stepping, for one, found the balanced point for one
   analysis and a false one for the next in the same deck.
:Fix: an N+ antenna diode (pw2nd, 0.25 um2) from each sum node to vss bounds the node between
   -0.7 V and its 12.7 V breakdown, where no segment can reach its negative region. A P+ diode
   to vdd was also tried. It moved the sum nodes by 26 mV with only picoamperes through it,
   most likely a numerical error from its 0.6 nohm series resistance at a megohm node, so it
   was removed. All three tran runs, the incremental run and the 30 stability samples then
   started from balanced operating points.
:Run: the operating points of the tran, incremental and stability decks at tt, ss_cold and
   ff_hot, outside sign-off, then ``stability`` at every corner with its samples. Scratch runs
   must use the sign-off's start-up file: without its compatibility mode the same sample gave
   a different, railed result.

Integrator 1 above the supply after the start-up kick
-----------------------------------------------------
:Symptom: the incremental run at tt read -0.004 FS for +0.2 FS. Its operating point in
   power-down had integrator 1's outputs at 3.6 V, its virtual grounds at 2.64 V and the sum
   nodes clamped at -0.93 V, on a 1.8 V supply, and the loop never left that state.
:Cause: the 0.42/0.15 um NMOS of the kit fall in a bin with a negative DIBL coefficient
   (ngspice warns ``Eta0 ... is negative``). The start-up kick added three of them (its
   clamp, its inverter and its power-down switch) beside the CMFB's clamp, and with all four at
   L = 0.5 um the same deck found the balanced point.
:Fix: those four devices are 0.42/0.5 um. The kick and the clamps only switch, so their
   length costs nothing.
:Run: the operating point of the incremental deck at tt on the extracted core, with the four
   lengths changed in a copy of its netlist, outside sign-off.

False operating points fed by the summer's resistor chains
-----------------------------------------------------------
:Symptom: in the whole CI run on commit 3f95098, tran at tt started with one sum node at
   11.75 V and integrator 1's virtual ground at 2.39 V on a 1.8 V supply (1.36 dB, 4.5 mW),
   and incremental samples 4 and 10 at tt started with that virtual ground at 2.52 V and
   1.44 V (120 % FS). The crossing ss_cold_high_vdd gave the same kind of state. The rerun of
   the incremental samples at tt on the same design gave the same two misses.
:Cause: found by printing every device's voltage and current (``show all`` after ``op``) in
   the operating point of sample 4, which a copy of its deck reproduces in one second. The
   direct-path resistor R0 of the negative sum, ten res_xhigh_po segments of 220 um, carried
   1.3 mA from the DAC output at 0.37 V into the sum node, which its antenna diode held in
   breakdown at 11.75 V. Nine segments sat at about +1 kV and one at -9.09 kV, where the
   kit's expression for the resistance is negative: that segment fed the whole state, and
   the reference vrefn sagged 65 mV through its 50 ohm. The antenna diodes bound the sum
   nodes but not the chains' inner nodes, which have no other DC path. The state is a
   solution of the transient too, so the loop never left it. The short-channel NMOS of the
   entry above were not needed to explain it, and that entry's fix may only have moved
   Newton's path.
:Fix: each summer resistor is one res_xhigh_po device, with no inner nodes (R0 2203 um,
   Rf1 and Rf2 289 um, the crossed branches 616 um, each the segments' total length). Its
   substrate capacitance now sits at its two ends, as the kit models a single device, so C0
   returns to 0.154 pF, the shunt capacitors scaled by R0's conductance; the 16 fF it had
   for the chain's parasitics overshot the direct-path step by 4 to 7 %. The benches also
   start from zero: every source rises from 0 in 0.4 us, so the operating point is all
   zero and the run is a power-up. The change also cut the tran run's load time by a third,
   as the 66 segments' expressions cost more per iteration than the loop's MOSFETs.
:Run: sample 4's operating point before (vg1p 2.52 V) and after the start from zero (all
   nodes at zero), and its conversion then: -0.58 % FS, in a copy of its deck outside
   sign-off; ``signoff sim signoff/modulator.toml summer`` at the three corners: step ratio
   1.04 to 1.07 with C0 at 0.170 pF, 0.988 to 1.008 at 0.154 pF; then ``signoff sim
   signoff/modulator.toml tran --corner tt,ss_cold,ff_hot``: 69.84, 67.98 and 68.15 dB with
   1221, 1431 and 1251 s of CPU (2880 s at tt before), every operating point at zero; and
   ``incremental --corner tt --samples 10``: 0.011 % FS nominal, at most 0.82 % FS over the
   samples, 383 to 414 s of CPU each (470 to 953 s before).

Integrator 1's settled CM outside 5 mV over mismatch
----------------------------------------------------
:Symptom: ``cm_settled_1_mismatch`` missed: 5.29 mV at tt and 5.45 mV at ss_cold, one sample
   of ten outside 5 mV at each, with 2.6 to 2.7 mV of it already in the nominal runs.
:Cause: the nominal part. In the stability deck's operating point at tt (device currents
   printed in a copy of the deck) the bottom sink carried 1.034 uA with 189 mV across it,
   3.1 % less than four times the 0.267 uA of its CMFB diode at 507 mV. The CMFB closes that
   gap by moving the output CM: with the pairs in weak inversion the error is about the
   shortfall times 2 n UT, whatever the currents and the mirror ratio, so neither more tail
   current nor another ratio would have helped.
:Fix: the top mirror has 31 fingers on and one off (its gate on vdd, drawn in the mirror
   rows, which take fingers in pairs), so the tails' 2 x 8 fingers stand 3.2 % higher against
   it and the CMFB balances near vcm. OTA1's current falls by 3 %, and its loaded gain by
   0.2 dB.
:Run: ``signoff sim signoff/modulator.toml stability --corner tt,ss_cold,ff_hot`` on the
   extracted core with the change: nominal 0.67, 0.41 and 1.83 mV for integrator 1 (2.59,
   2.69 and 1.62 mV before), worst over the 10 samples 3.38, 3.15 and 4.53 mV; integrator 2,
   worst 3.39 mV and 4.13 mV at ff_hot. ``signoff run signoff/integrator_core.toml`` ended
   SIGNOFF PASS on the redrawn core.

OTA1's loaded gain by doubling the summer's resistors
------------------------------------------------------
:Symptom: OTA1's loaded DC gain is 28.6 dB at tt and 27.3 dB at ff_hot, under the 30 dB block
   target. Its load is R2 (4 Mohm), Rf1 (2.13 Mohm) and the crossed branch (4.54 Mohm) in
   parallel, about 1.06 Mohm a side, against about 8.7 Mohm of its own output resistance.
:Cause: the summer's resistors set most of that load.
:Fix: none kept. Doubling every summer resistor and halving its capacitors (the same weights
   and time constants) gave 31.5 dB at tt and 30.3 dB at ff_hot and a direct-path step of
   0.974 to 1.014, but the CMFB margins fell: integrator 1 from 90 to 70 deg and integrator 2
   from 69.7 to 51.7 deg at tt and 46.0 deg at ff_hot, under the 55 deg row. Capacitors to
   vss of 1.6 pF on x2 and 0.83 pF on x1 brought integrator 2 back only to 59.1 and 55.9 deg,
   with its CM crossing halved, and left integrator 1 at 69.6 deg. The summer was put back.
:Run: ``signoff sim signoff/modulator.toml summer`` and ``stability --samples 0`` at the
   three corners on the changed summer, in the working tree of commit d0cf3ad (not committed).

Re-timer bench missed at two crossings
--------------------------------------
:Symptom: ``retimer`` gave pd_force_ok 0 at ff_hot_low_vdd and ss_cold_high_vdd: rsti was high
   before pd first rose although rst had been low since the start, and after pd fell rsti
   stayed high for 3.9 us past the falling edge that should have cleared it.
:Cause: two simulator effects. Solved at full supply, the operating point left the reset
   flop in a state that the clocks did not clear before the first check. And the bench's
   clock edges, plain 5 ns ramps, were crossed in 1 ns steps, with which the kit flop missed
   the falling edge after rst fell. With 0.5 ns steps the comparator instead decided 0 for
   its +20 mV input on every strobe at ff_hot; 1, 0.2 and 0.1 ns decided 1.
:Fix: the bench starts from zero supply like the others, and its steps are at most 0.2 ns
   (about 60 s of CPU against 15 s).
:Run: ``signoff sim signoff/modulator.toml retimer`` at tt, ss_cold and ff_hot and
   ``signoff sim crossings/crossings.toml retimer`` at the four crossings: pd_force_ok 1 at all
   seven; the step sizes compared in a copy of the ff_hot deck outside sign-off.


Merged-finger extraction and mismatch
-------------------------------------
:Symptom: in the whole CI run on commit e420847, ``cm_settled_1_mismatch`` read 9.97 mV at tt
   (sample 7, two samples outside 5 mV), where the same bench on the finger-by-finger
   extraction had read at most 3.38 mV; and the planted fault
   ``sense_device_half_width`` gave no figure, so it was not caught.
:Cause: the benches simulated a Magic extraction with the parallel fingers merged into one
   device with ``M=31`` and so on. ngspice multiplies such a device's current, but the kit's
   models scale their mismatch by ``1/sqrt(l*w*mult)`` with a ``mult`` parameter of their
   own, which stays 1, so each merged device drew one sample about sqrt(31) too wide. The
   fault patches the CMFB schematic, which the hand-made netlist no longer matched, so
   signoff did not simulate it.
:Fix: the merged netlist and its script are removed; signoff extracts the core finger by
   finger again, which costs the tran bench about eight more minutes of CPU at each corner.
:Run: the whole CI run on commit e420847 (failed, exit 2), and the CI run recorded in the
   README on the commit that removes it.

OTA1's loaded gain at twice the current
---------------------------------------
:Symptom: OTA1's loaded DC gain stayed at 28.6 dB at tt and 27.3 dB at ff_hot, under the
   30 dB block target, after the summer's resistors were put back (the entry above).
:Cause: in weak inversion gm follows the current, and R2, Rf1 and the crossed branch set
   the load; 0.5 uA per inverter into about 0.95 Mohm a side gives 27 to 28 dB.
:Fix: integrator 1 has an OTA of its own, ``ota1``, with every device twice the width of
   integrator 2's OTA: 1 uA per inverter at the same current density, so Vgs, the mirror
   drops and the mirror compliance stay as they were. The top mirror has 31 fingers of
   16/4 um on and one off, the sink 16 fingers of 8/8 um against the CMFB's two-finger
   diode. Power rises by about 1.9 uW.
:Run: ``signoff sim signoff/modulator.toml stability`` at the three corners with 10 samples
   each, on the final core (next entries): OTA1 33.6, 34.3 and 32.4 dB; OTA2 31.7, 32.7
   and 30.4 dB at tt, ss_cold and ff_hot.

Integrator 2's CM margin after OTA1 was doubled
-----------------------------------------------
:Symptom: with OTA1 doubled and integrator 2 unchanged, integrator 2's CMFB phase margin fell
   from 63.1 to 51.8 deg at ff_hot (60.7 deg at tt), under the 55 deg row, with its CM loop
   crossing at 512 kHz. Doubling the CMFB's tails and diode instead raised it only to 41.7
   deg at ff_hot, with integrator 1 doubled too.
:Cause: integrator 1's stronger OTA holds the far end of R2 more firmly, so the output CM of
   integrator 2 reaches its virtual grounds through C2 with less of its own inverters'
   damping; the CM loop gain rises above 100 kHz while its second pole, near 500 kHz, stays.
:Fix: about 0.4 pF of MIM capacitor (14 x 14 um) from each output of integrator 2 to vss.
   Its CM loop gain has a shelf near 0 dB from 300 to 500 kHz; 12 x 12 um crossed at 378 kHz
   with 73 deg, just below the shelf, and 14 x 14 um crosses at 328 kHz with 74 deg at
   ff_hot, with more distance. Its DM loop keeps 91 to 93 deg.
   Feed-forward capacitors from the outputs to the CMFB's control node gave 72 deg with
   150 fF but cost integrator 1 four degrees and would have put capacitors in the drawn core.
:Run: variants of the ff_hot stability deck outside sign-off (caps of 0.3 and 1 pF to vss,
   MIM 10, 12, 14 and 16 um square, feed-forward of 50 and 150 fF), then ``signoff sim
   signoff/modulator.toml stability`` at the three corners with 10 samples each.

Drawn core too slow to simulate
-------------------------------
:Symptom: the doubled OTA1, drawn with 8 um fingers, extracted to 227 devices, and a
   144-period cut of the tran deck at tt spent 124 of its 174 s of CPU loading device
   models; the whole record would have taken well over the 20 minutes of its budget.
:Cause: each finger is a device to ngspice, and the core's fingers were two thirds of the
   whole circuit's transistors.
:Fix: the PMOS mirrors (bias reference, top mirror, CMFB tails and the kick's replica), the
   bias diode and its twin, and the input devices use fingers twice as wide (16/4, 18/0.72
   and 16/4 um) and half as many, in two mirror rows instead of four, which keeps one pair of
   each CMFB tail in each row. The kick's replica became two 16/4 fingers (125 nA), so its
   sink doubled to 4/4 um to keep the half-current threshold. The extraction has 139
   devices, and the same cut took 97 s, 67 s of it loading models. The core is 121.9 x
   115.5 um. Integrator 2's OTA, which is not drawn, has its top mirror as sixteen fingers of
   15.5/4 um, 31/32 of sixteen units, so that it mirrors the 16 um unit without a width
   offset; with 8 um fingers against the 16 um unit its settled CM had moved to 5.1 mV.
:Run: the 144-period cut of the tran deck at tt before and after, outside sign-off, with
   ``rusage all``; ``signoff run signoff/integrator_core.toml`` ended SIGNOFF PASS.

Settled CM over mismatch at the edge of its row
-----------------------------------------------
:Symptom: with the redrawn core, integrator 1's settled CM over the 10 samples reached 5.55,
   5.40 and 6.61 mV at tt, ss_cold and ff_hot (three of 30 outside 5 mV); with the same
   circuit drawn in 8 um fingers, 3.79, 3.57 and 4.92 mV.
:Cause: the CM error over mismatch is mostly the offset of the two CMFB pairs, 48 um2 each
   device, about 1 mV of sigma on the CM. The redrawn core draws other samples, and the worst
   of 30 moved from 4.9 to 6.6 mV: the row had no margin to begin with.
:Fix: the CMFB pair devices are 48/2 um (96 um2, four fingers of 12/2), which cuts that sigma
   by the square root of two. The larger sense gates load the outputs: integrator 1's CMFB
   margin is 63 to 71 deg, integrator 2's 71 to 75 deg.
:Run: ``signoff sim signoff/modulator.toml stability`` at the three corners with 10 samples:
   integrator 1 worst 2.83, 2.66 and 3.90 mV; integrator 2 worst 1.66, 1.80 and 2.42 mV.

Incremental bench slower a period than the tran bench
-----------------------------------------------------
:Symptom: one incremental conversion (290 periods with the wake-up) took 577 s of CPU at tt,
   about 2 s a period, where the tran bench takes about 0.7 s a period on the same circuit.
   The 14 incremental runs of a CI run held the cores long enough that tran at ss_cold and
   ff_hot started only about 18 minutes in.
:Cause: ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE
   'A' device ("Reducing trtol to 1 for xspice 'A' devices" in the log); the bridges and the
   controller in d_cosim are such devices, so the analog part ran with a truncation control
   seven times tighter than in the tran bench.
:Fix: ``set xtrtol=7`` in the control section of the incremental and controller_cosim
   benches, which keeps the default, as in every other bench.
:Run: ``signoff sim signoff/modulator.toml incremental --corner tt --samples 0``: 245 s and
   253 s of CPU (577 s and 540 s before), the same codes (13120 and 13116, 0.0195 and
   0.0134 % FS); ``controller_cosim`` at tt still gives controller_ok 1.
:Check: the entry "Latches flipped in the transistor run" records that the default truncation
   tolerance once flipped latches at ss_cold in this bench; that was before the bench clock
   held its step short through the comparator's decision. The whole CI runs on commits
   bfc3b13 (trtol 1) and 6654170 (trtol 7) gave the same errors at tt, ss_cold and ff_hot
   (0.0195, 0.0745 and 0.011 % FS); of the 10 samples at tt, six read the same and four moved
   by 0.006 to 0.098 % FS. Sample 6, the largest move (0.3003 against 0.2026 % FS), was rerun
   both ways from its CI deck with the bit, the clock and the internal reset saved: in both,
   none of the 229 bit changes fell while the clock was high, and the internal reset fell at
   32.72 us and rose at 532.72 us, so the two differ in their trajectory, not by a flip.

Integrator 2's CM loop closed inside the stability bench's break
----------------------------------------------------------------
:Symptom: once OTA2 and CMFB2 were one cell (integrator2_core), the stability bench at tt
   stopped on ``meas ac cm2_ugf_hz ... out of interval``: integrator 2's CM loop gain never
   crossed 0 dB.
:Cause: the bench breaks each loop at the OTA outputs, and the new cell's CMFB sensed the
   OTA's own outputs, inside the break, so the loop that the bench opened was closed within
   the cell.
:Fix: integrator2_core senses on ports of its own (sensep, sensen), as integrator_core does;
   integrator2 ties them to its outputs and the bench to the far side of the break.
:Run: ``signoff sim signoff/modulator.toml stability --corner tt``: CMFB margin of
   integrator 2 73.56 deg, as before the cell was formed (73.6 deg).

Late latch change in reset at ss_cold
-------------------------------------
:Symptom: the first count of latch changes outside a 100 ns window after each rising clock
   edge read 1 in the incremental run at ss_cold (``signoff run signoff/dac.toml``), at
   12.34 us, 132 ns after its edge.
:Cause: the change falls in the 11 periods of reset after pd falls, where both integrators
   follow and the sum is balanced to microvolts in a run without mismatch, so the StrongARM
   resolves from almost no input. Every other decision of the run ended within 20 ns.
:Fix: the window is the comparator's decision budget, 400 ns of the 977 ns clock-high time
   (``DECISION_WINDOW`` in python/ctsdm). A change later than that would be re-timed wrongly
   or not at all; a slow but complete decision is no fault of the simulator's step.
:Run: the same run's post script with the 400 ns window: 0 changes.

The model's DAC charge too early in integrator 1
------------------------------------------------
:Symptom: replayed on the transistor conversion's bits, with both integrators restarted from
   the transistor outputs at each strobe, the model's sampled sum differed from the
   transistors' by 12.2 % of the DAC step rms at tt (12.1 % at ss_cold).
:Cause: fitted to the two pulses that each period spans, x1's change in the transistor run
   takes 46.3 mV per DAC level from the second half of pulse k and 31.7 mV from the first half
   of pulse k + 1, where the model takes 40.5 and 39.1 mV: the DAC's charge reaches C1 later
   than the model had it. Rdac's distributed capacitance and the DAC edge's kick through the
   summer's shunt capacitors into the integrator outputs (x2 jumps by about 12 mV at each edge
   and recovers in about 0.3 us) both delay it.
:Fix: the model delays the DAC level into integrator 1 by ``dac1_lag``, which the model bench
   fits from the same conversion before it runs the model: 141 ns at tt, 183 ns at ss_cold.
   The replay then differs by 3.5 % (tt) and 3.0 % (ss_cold) of the DAC step.
:Run: ``signoff sim signoff/modulator.toml model`` at tt and ss_cold before commit aac0ca1;
   row ``dynamic_agreement``.

Model SNDR above the transistors'
---------------------------------
:Symptom: the model reads 2 to 3 dB above the transistors on the same record: 70.12 against
   67.48 dB at tt (commit 8208d7a, noise off), and with the fitted lag 67.69 dB (model, 16384
   periods, noise on) against 64.31 dB (tran, 2048 periods) at ss_cold.
:Cause: found in part. The transistor record at ss_cold holds a third harmonic of -64.7 dBc
   (bin 12 of 2048, in band), where the model's 16384-period record holds -75.6 dBc, so the
   transistors' SNDR is set by distortion that the model leaves out. The dynamic agreement of
   3 % of the DAC step rules out the loop filter's linear dynamics. Its source (the input
   resistors' voltage coefficient, OTA1's large-signal behaviour or the DAC's edges) is not
   located.
:Fix: none yet; the item stands as ``model-distortion`` in the pending list. The transistor
   SNDR row holds at least 58 dB at every corner, so the binding row is covered on
   transistors too.
:Run: ``signoff sim signoff/modulator.toml tran --corner ss_cold`` and ``model`` at ss_cold,
   both before commit aac0ca1; the harmonics read from their bit records.

Planted faults that no longer reached a simulation
--------------------------------------------------
:Symptom: with integrator 1's array and integrator 2's core drawn, the capacitor-digit fault
   no longer applied (its schematic line had moved into integrator1_rc), and the CMFB
   sense-device fault patched a schematic that no bench simulates for integrator 2 any more.
:Cause: a drawn leaf is simulated from its extraction, so a schematic slip in it shows only
   as an LVS mismatch.
:Fix: the model fault is now an extra digit in the summer's Rf2, a leaf still simulated from its
   schematic (``spec:sndr``); the sense-device fault is caught by LVS of integrator 2's core,
   as its first lines now say.
:Run: each patch applied with ``patch -p1 --dry-run``; both entries in the CI run named in the
   README.

MIM units extract above their drawn value
-----------------------------------------
:Symptom: the extraction of integrator1_rc puts 188 fF a side in parallel with C1's 3.91 pF
   (4.8 %), and that of integrator2_rc about 54 fF a side with C2 (4.5 %).
:Cause: Magic's extraction rules count the met4-over-met3 overlap inside each MIM unit on top
   of the device, about 22 to 27 fF a unit, where in silicon the capm plate lies between them.
:Fix: none in the layout: the drawn capacitors keep their true value and the benches simulate
   RC about 5 % high, inside the loop's RC window (0.8 to 1.5 of the ideal value).
:Run: ``signoff extract`` of both arrays, and one generated unit alone.

tran over its CPU budget with the arrays extracted
--------------------------------------------------
:Symptom: the tran run at ss_cold took 1481 s of CPU with both integrators' arrays extracted,
   against 1268 s before and a budget of 1200 s.
:Cause: each of the 60 res_high_po segments of R1, Rdac and R2 is a kit subcircuit with two
   resistors, two capacitors and two models of its own, and the extraction adds about 330
   wiring capacitors.
:Fix: not yet met. Integrator 1's core lost its 20 dummy devices (poly stripes instead) and
   OTA2's inverters use the fewest even fingers; the next lever is fewer, longer drawn
   segments. The budget was met once the extracted fingers were merged (entry "Extracted
   fingers too slow to simulate" below).
:Run: ``signoff sim signoff/modulator.toml tran --corner ss_cold`` before commit aac0ca1.

Controller flow broken under a parallel make
--------------------------------------------
:Symptom: in the first CI run with the configurations run two at a time (commit aebbbc3), the
   flow bench stopped with "No rule to make target .../2_1_floorplan.sdc" and the three flow
   rows gave no value.
:Cause: ``make signoff`` now starts the modulator's run and the leaves' runs with ``-j2``, and
   the stock flow's make, started by ``flow/flow.py``, inherited MAKEFLAGS with the jobs and the
   jobserver of that make.
:Fix: ``flow/flow.py`` runs the flow's make without MAKEFLAGS, MFLAGS and MAKELEVEL.
:Run: the flow bench under a ``make -j2`` wrapper: 0 violations, setup slack 912.4 ns, hold
   slack 0.156 ns.

Planted model fault that crashed the model
------------------------------------------
:Symptom: in the same CI run, the fault with Rf2 a tenth of its value made the model stop at
   its summer's check (step_half 1.55 with tau_sum 0.49 us asks for a first step that no
   first-order node gives), and a crash is no catch.
:Cause: the lost digit moved the sum node's resistive weights far from its capacitive ones.
:Fix: the slip is an extra digit instead (Rf2 ten times its value), which the model runs
   through and which moves its SNDR below 55 dB.
:Run: the model bench at the three corners on a copy with the patch applied (see the README's
   CI run for the fault's catch).

Extracted fingers too slow to simulate
--------------------------------------
:Symptom: a 128-period tran at tt took 103 s of CPU with the four drawn leaves extracted,
   against 50 s with every block as its schematic. Four resistor segments a side instead of
   ten, tried on the schematics, saved nothing (50.3 s).
:Cause: Magic extracts each finger as a device of its own, so integrator 1's core simulated
   127 MOS instances where its schematic has 28, each with its own kit model evaluation.
:Fix: ``layout/merge_fingers.py`` merges the fingers of one device, those with the same
   model, length, finger width, gate, body and pair of diffusion nets, into one instance with
   ``nf`` fingers and their summed width and diffusion areas, as the schematic writes it, and
   keeps every wiring capacitor. The kit draws mismatch from ``1/sqrt(l*w)`` of the whole
   device, as for the schematic. The configurations simulate this netlist (``extracted``),
   which signoff matches against the schematic. The same 128 periods took 64 s.
:Run: ``signoff sim`` of the tran bench with 128 periods at tt, on the four netlists
   (schematics, schematics with four segments, Magic's extraction, merged extraction).

Off-grid leg of a snake resistor
--------------------------------
:Symptom: the summer's Rx extracted at 617.195 um against 616.34 um (+0.14 %).
:Cause: the ten-leg snake's 61.397 um leg snapped to 61.395 um on the grid, which Magic
   extracts 0.8 um long in all.
:Fix: leg lengths are rounded to 0.01 um before the generator is called; Rx extracts at
   616.37 um.
:Run: ``signoff extract`` of the summer and of single snakes.

Crossed coupling of the sum nodes
---------------------------------
:Symptom: sumn coupled 4.8 fF to x1p in the summer's first extraction.
:Cause: the sumn bus track ran beside the x1p track under the resistor array.
:Fix: each sum track lies between input tracks of its own side, so that track coupling only
   adds to its own side's shunt capacitors; the crossed coupling is 0.24 fF.
:Run: ``signoff extract`` of the summer.

Distributed R0 takes margin from the direct path
------------------------------------------------
:Symptom: with R0 in four segments the direct-path step at T/2 fell from about 1.00 to 0.969
   (tt) and 0.965 (ff_hot, extracted summer), against at least 0.95.
:Cause: R0's own substrate capacitance, now at three inner nodes, charges from the sum node
   after the edge, so the node sags to about 95 % 0.37 us after the edge and recovers with
   R0's time constant. One lumped R0 had hidden it.
:Fix: none needed for the row. Four segments carry the distributed delay within 0.2 % of ten
   (tt and ff_hot, schematic); the lowest margin, 1.5 % at ff_hot, is recorded here.
:Run: the summer bench with R0 as 1, 3, 4 and 10 segments (schematic) and extracted.

Overlapping vias at a leaf's bus end
------------------------------------
:Symptom: KLayout's via2.1a_b (via2 at most 0.2 um long) at the top cell's landing on the
   summer's x2p bus.
:Cause: the riser's via stood 0.04 um from the summer's own via at the end of that bus, and
   the two cuts merged.
:Fix: the riser lands on the summer's via at the same place.
:Run: ``signoff run signoff/macro.toml --only drc``.

Integrator 2's virtual grounds shorted in the first top cell
------------------------------------------------------------
:Symptom: the first LVS of the whole macro found vg2p and vg2n as one net, and integrator 2's
   reset PMOS gates on a net of their own.
:Cause: vgp's met4 run to OTA2 went right at a level that vgn's met4 drop from the array
   crossed; and the via of rstb stood 0.6 um above the array's pin, which ends at the cell's
   edge, with no metal between them.
:Fix: vgp runs below the foot of vgn's drop, and the rstb pin is extended on met2 to its via.
:Run: ``signoff extract layout/extract.toml modulator``.

Summer step measured from an unsettled start
--------------------------------------------
:Symptom: once power-down opened every DAC switch, the model bench read the DAC level as
   0.243 V instead of 0.333 V, the model missed its agreement rows (7.3 % FS, and 49 % of the
   DAC step period by period) and fitted a DAC lag of 581 ns. With the start settled, the
   summer bench read the direct-path step as 0.931 to 0.934 against at least 0.95.
:Cause: both step benches released pd 0.43 us before the first DAC edge. Before, power-down
   held the DAC at bit 0, so the sum node had settled since power-up (3 us, about one time
   constant of the node, so the old figures of 0.97 to 1.01 were not settled either); now the
   DAC leaves its open state at pd's fall, and the DAC level's average took in the open state.
   Settled, the step shows the charge that R0's own substrate capacitance takes.
:Fix: the clock starts 19.5 us after pd falls, about seven time constants of the sum node, and
   the DAC level is averaged after pd falls. C0 is 11 % above the conductance ratio (9.1 um
   units instead of 8.63 um) to make up for R0's capacitance, which gives 0.996 to 1.009.
:Run: ``signoff sim signoff/modulator.toml summer`` at the three corners (C0 at 8.63, 8.95 and
   9.1 um), and the model bench at tt: agreement 0.0275 % FS, dynamic agreement 4.37 %.

False operating point of the stability bench with R0 in segments
----------------------------------------------------------------
:Symptom: in the CI run on commit 29a939e, the stability bench of integrator 2's core
   configuration gave no margins at ff_hot: the operating point had sumn at 14.06 V, o2n at
   2.62 V and dacp at -0.43 V, and every loop-gain measure found no crossing.
:Cause: the bench solves its operating point at full supply, and with R0 in four
   res_xhigh_po segments the kit's models admit a false solution again (the hazard that once
   made R0 one device). The other configurations happened to converge to the true one.
:Fix: the bench seeds the first iterations with the sum nodes, the integrator outputs at vcm
   and the servo at zero (``.nodeset``); the solution is then the circuit's own.
:Run: ``signoff run signoff/integrator2_core.toml --only spec``: CM errors 0.68, 0.88 and
   1.43 mV at tt, ss_cold and ff_hot, as in the other configurations.

Comparator input pair in one row
--------------------------------
:Symptom: the first drawn comparator decided one way at both +100 uV and -100 uV.
:Cause: the pair drawn as one ABBA row gave nodeq two end strips against nodep's one, about
   1.9 fF of imbalance, some 1.5 mV of offset at 15 to 25 uV per aF.
:Fix: a cross-coupled quad in two rows, the node trunks twisted at the centre line 8 um from
   the tail and clock wiring, and the N-well under both trunks; the extracted nodes differ by
   2.5 aF, the latch outputs by 1.3 aF.
:Run: ``signoff extract`` of the comparator, and the comparator bench at tt.

Comparator decision at ff_hot with the drawn re-timer
-----------------------------------------------------
:Symptom: in the CI run on commit ecd0c72 the comparator bench decided 1 for -100 uV at ff_hot,
   so ``comparator_delay`` had no value there (2.39 ns at tt, 21.6 ns at ss_cold).
:Cause: not settled. With the re-timer from its schematic the drawn comparator passed at every
   corner (1.03 ns at ff_hot); with the drawn re-timer its threshold at ff_hot moves with its
   last decision by about 100 uV. In the re-timer latp carries about 6 fF and latn none, and
   removing either the latch outputs' or the clock lines' wiring capacitance from the
   re-timer's extraction makes the comparator pass. Loading latn alike alone (5 to 6 fF) did
   not.
:Fix: not yet; the row stands in the pending list.
:Run: the comparator bench at ff_hot with threshold sweeps, on the drawn and schematic
   re-timer and comparator (``signoff sim`` with scratch configurations).
