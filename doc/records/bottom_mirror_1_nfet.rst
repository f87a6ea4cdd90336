Bottom-mirror compliance, attempt 1: nfet_01v8 at longer channels
==================================================================

:Row: ``bottom_mirror_compliance``, the bottom sink's current with 100 mV across it over
   its current with 200 mV, at least 98 % at ss_cold.
:Tried: a diode and two copies of nfet_01v8 with 8 um fingers, L of 2, 4, 8 and 16 um, at
   31, 62 and 125 nA a finger (the unit currents of the design's mirrors).
:Result: at most 97.48 % (8/16 um at 31 nA); 8/8 um, the sink's finger, gives 97.46 % at
   62 nA. Longer channels stop helping above 8 um: the kit's model keeps a subthreshold drain
   dependence that does not fall with L, on top of the 1 - exp(-Vds/Ut) term, which alone
   costs 1.4 % at 0 C.
:Run: ``signoff sim signoff/modulator.toml sink_compliance --corner ss_cold``, which prints
   each case and ``best_nfet_pct``; on the extracted core, ``mirror`` at ss_cold gives
   97.36 % for the sink of 16 fingers of 8/8 um.
