# Ladder switch array and threshold taps

The first ladder switched string taps through charge-pumped NMOS switches, one pump per tap level and phase. It met its bench but held 920 MOS, more than two stages, and its pumps reached full boost only in the second phase after their first selection.

Fix: VCALP, VCALN and the six flash references come from 5-bit R-2R DACs between VREFN and VREFP, whose legs are switched by plain PMOS at VREFP and plain NMOS at VREFN. A level is only needed stable, not accurate, because self-measurement reads the same level through both paths (Moosazadeh and Yavari, "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test Methods", section III-A), and the fit in `tools/adc_ramp.py` reads the level that was applied. The level and shift registers and their decoders (about 420 MOS) have since moved to the engine, which drives the DAC codes directly, so the ladder holds 112 MOS.

Two faults were found on the way:
- With 8 kOhm legs and 2 pF on each flash reference, a new shift had not settled by the end of the phase (87 mV of threshold error). The legs are now 4 kOhm with 0.5 pF.
- With 1 um switches the flash thresholds were 69 mV off, because the switch resistance weighs the legs unevenly. 10 um switches bring it to 5.2 mV.

## Threshold taps (own row threshold_taps, 1 mV)

The first landing reported 6.2 mV at tt. Most of that came from its bench, which started from zero and read the idle taps at 49 ns, when the 2 kOhm and 2 pF tap filters were still 5.6 mV from their final values. `benches/ladder_check.sp` now starts from the operating point, changes the codes at the start of each sampling phase for ten conversions and then returns to the idle code.

What remains is real. Each R-2R DAC draws 0.1 to 0.27 mA from VREFP to VREFN depending on its code, and the P and N DACs add. The ladder draws 0.61 mA at the idle code and about 0.99 mA in calibration, which moves VREFP - VREFN by 8.7 mV through the bench's two 10 ohm sources. T20 and T12 follow the references and move by 1.09 mV at tt (`signoff sim ... ladder_check --corner tt`, 2026-12-21). The comparator threshold T20 - T12 scales with Vref as it should, and the conversion does not use the taps' absolute level, so no conversion error follows.

Attempt 1: a ladder in which every level and flash reference is a tap of its own 32-segment window, whose two ends are switched onto VREFN and VREFP by binary trees, so that the reference current does not depend on the code. It held the taps within 0.05 mV and Vref within 0.033 mV at all four corners. Its levels did not settle within the sampling phase at ss (0.48% short at ss_hot, 3.7% at ss_cold), because four NMOS in series on VREFN have about 0.1 V of overdrive there, and it held 168 MOS. A level that has not settled spoils the self-measurement, so the R-2R ladder stays and the row stays pending. A window with one NMOS per position and decoded selects (about 60 MOS more) is the next step, and needs room in the device budget.
