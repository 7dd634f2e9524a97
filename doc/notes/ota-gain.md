# Residue amplifier gain below its window

The plan asks for an OTA DC gain of about 31 to 37 dB, inside one 6 dB window at every corner, so that g = gamma1 (1 + Cs/Cf) lands between 1.97 and 2.03. The first cut gives 24.7 dB (ss_hot) to 27.6 dB (ff_cold), a 3 dB window, and about 0.86 of gamma1 at tt, so g is near 1.83.

Cause: a single-stage PMOS pair without cascodes at 1.08 V keeps only about 0.35 V across the input devices once the 0.6 V output common mode and the tail headroom are taken. A sweep over L 0.13 to 1 um, W 30 to 100 um and 0.5 to 1 mA gave 16 to 27 dB, and the pair alone tops out near 27 dB with ideal loads.

Not fixed. The correction still works below g = 2, since it divides by the measured g, but the quantisation step at the input widens by (2/g)^7 and the SNDR budget does not close at g = 1.83. Ways out for later work: a lower output common mode, a cross-coupled partial positive-feedback load, or gain boosting, each with a re-centred Cs/Cf.
