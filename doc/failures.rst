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
:Cause: not found. The 10 samples of the incremental bench on the final netlist, where the
   offset is read from integrator 1 as a follower at the end of each run, give 0.62 mV, so
   the two estimates disagree.
:Fix: none yet; the item is on the pending list. The incremental bench prints each sample's
   OTA1 offset beside its error.
:Run: ``core_offset`` at tt with 10 samples, on the netlist before the CMFB was changed, and
   ``incremental`` with 10 samples.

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
   500 nA. nfet_01v8_lvt gives 96.3 to 97.0 %. pfet_01v8 units reach 98.2 % at 32/4 um.
:Cause: subthreshold drain dependence that does not fall with channel length in the kit's
   models, on top of the 1 - exp(-Vds/Ut) term.
:Fix: none on the main branch yet. The branch ``corners-wip`` steers the whole bottom current
   from the CMFB, so that the top mirror alone sets the OTA current, and builds the PMOS
   mirrors from 32/4 um units.
:Run: single-device operating points of a diode and its mirror at ss_cold, outside
   sign-off.

Railed solution of the bounded stability servo
----------------------------------------------
:Symptom: with the servo's correction bounded to 25 mV a side and a 1 Gohm leak on its node,
   the stability bench at tt settled with the servo at its bound, integrator 2 railed
   (1.78 V and 0.02 V) and no CMFB unity-gain crossing.
:Cause: in the railed solution the servo's 25 mV drives integrator 1 by about 1 V, which
   holds integrator 2 at its rails, so once the servo node has a leak this state is
   self-consistent. The sign of the servo loop was inferred from that state, not analysed. Without the leak the saturated tanh left the
   servo node singular.
:Fix: on ``corners-wip`` the servo integrates again and the bound keeps a small linear term;
   tt, ss_cold and ff_hot then balance. The 10 mismatch samples at ss_cold were not run.
:Run: ``stability`` at tt, ss_cold and ff_hot on the branch ``corners-wip``.
