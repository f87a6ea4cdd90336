Bottom-mirror compliance, attempt 2: nfet_01v8_lvt
==================================================

:Row: ``bottom_mirror_compliance``, at least 98 % at ss_cold.
:Tried: the low-threshold device, which would also leave the sink more headroom, with 8 um
   fingers, L of 2, 4 and 8 um, at 31, 62 and 125 nA a finger.
:Result: at most 96.91 % (8/8 um at 62 nA); 8/2 um gives only 94.9 to 95.1 %.
:Run: ``signoff sim signoff/modulator.toml sink_compliance --corner ss_cold``, which prints
   each case and ``best_lvt_pct``.
