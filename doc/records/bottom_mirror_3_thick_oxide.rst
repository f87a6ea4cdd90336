Bottom-mirror compliance, attempt 3: the thick-oxide nfet_g5v0d10v5
====================================================================

:Row: ``bottom_mirror_compliance``, at least 98 % at ss_cold.
:Tried: nfet_g5v0d10v5, 8 and 32 um wide, 4 and 8 um long, at 31 and 125 nA a finger.
:Result: at most 94.92 % (32/8 um at 31 nA), below the thin-oxide devices.
:Run: ``signoff sim signoff/modulator.toml sink_compliance --corner ss_cold``, which prints
   each case and ``best_g5v0_pct``.
:Conclusion: no NMOS of the kit keeps 98 % of its current at 100 mV at ss_cold. The CMFB
   steers the whole sink, so its current is set by the CM loop and its drain dependence shows
   only as settled CM error, which the rows ``cm_settled_1`` and ``cm_settled_2`` and their
   mismatch rows hold; the pfet_01v8 top mirror meets its own row.
