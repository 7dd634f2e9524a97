# Ladder switch array

The first ladder switched string taps through charge-pumped NMOS switches, one pump per tap level and phase. It met its bench (0.03% level error from the second use of a level) but held 920 MOS, more than two stages, and its pumps reached full boost only in the second phase after their first selection.

Fix: VCALP, VCALN and the six flash references now come from 5-bit R-2R DACs between VREFN and VREFP, whose legs are switched by plain PMOS at VREFP and plain NMOS at VREFN. A level is only needed stable, not accurate, because self-measurement reads the same level through both paths (Moosazadeh and Yavari, "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test Methods", section III-A), and the fit in `tools/adc_ramp.py` reads the level that was applied.

Two faults were found on the way:
- With 8 kOhm legs and 2 pF on each flash reference, a new shift had not settled by the end of the phase (87 mV of threshold error). The legs are now 4 kOhm with 0.5 pF.
- With 1 um switches the flash thresholds were 69 mV off, because the switch resistance weighs the legs unevenly. 10 um switches bring it to 5.2 mV.

The level DACs keep about 7% (and 33% at level 1) of gain error from the same cause, which the self-measurement does not see. The ladder now draws 0.61 mA instead of 0.1 mA.
