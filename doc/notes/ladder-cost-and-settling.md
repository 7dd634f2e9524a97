# Ladder switch array and threshold taps

The first ladder switched string taps through charge-pumped NMOS switches, one pump per tap level and phase. It met its bench but held 920 MOS, more than two stages, and its pumps reached full boost only in the second phase after their first selection.

The second ladder took VCALP, VCALN and the six flash references from 5-bit R-2R DACs between VREFN and VREFP, whose legs were switched by plain PMOS at VREFP and plain NMOS at VREFN. A level is only needed stable, not accurate, because self-measurement reads the same level through both paths (Moosazadeh and Yavari, "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test Methods", section III-A), and the fit in `tools/adc_ramp.py` reads the level that was applied. The level and shift registers and their decoders (about 420 MOS) have since moved to the engine, which drives the DAC codes directly. Two faults were found on the way:
- With 8 kOhm legs and 2 pF on each flash reference, a new shift had not settled by the end of the phase (87 mV of threshold error). The legs became 4 kOhm with 0.5 pF.
- With 1 um switches the flash thresholds were 69 mV off, because the switch resistance weighs the legs unevenly. 10 um switches brought it to 5.2 mV.

## Threshold taps (own row threshold_taps, 1 mV)

The first landing reported 6.2 mV at tt. Most of that came from its bench, which started from zero and read the idle taps at 49 ns, when the 2 kOhm and 2 pF tap filters were still 5.6 mV from their final values. `benches/ladder_check.sp` now starts from the operating point, changes the codes at the start of each sampling phase for ten conversions and then returns to the idle code.

With the R-2R DACs the taps still moved by 1.09 mV at tt and 1.22 mV at ff_cold. An R-2R DAC draws a current from VREFP to VREFN that depends on the bit pattern, between 0.25 and 0.67 Vref/R. The ladder drew 0.61 mA at the idle code and up to 0.99 mA in calibration, and VREFP - VREFN moved by up to 9.7 mV through the bench's two 10 ohm sources. A tap k steps of Vref/32 above VREFN moves by (1 - k/16) times 10 ohm times the current step, which is 2.5 ohm for T20 and T12. The flash DACs were the larger part, because their idle codes (24, 16, 8) are the ones that draw least. Over the bench's codes they added up to 0.41 mA and the level DACs up to 0.24 mA.

Attempt 1 gave every level and flash reference its own 32-segment window, switched onto the references by binary trees. It held the taps within 0.05 mV, but its levels did not settle at ss (3.7% at ss_cold), because four NMOS in series on VREFN have about 0.1 V of overdrive there, and it held 168 MOS.

## Fix

Flash references come from one closed ring of 64 segments of 250 ohm. One NMOS (80 um) puts VREFN on node p = 3 - j and one PMOS (80 um) puts VREFP on node p + 32, with p decoded from SH2..0. The ring's two halves run between the references in opposite senses. Nodes 11, 19 and 27 then give FLP, FMP and FHP, and the nodes 32 further round give FLN, FMN and FHN. The ring draws 0.1 mA at every shift. The selected switches always sit at the references with the same overdrive, so they scale the references (about 3% at ss_cold) and add no offset that depends on the shift. One ring needs half the switches of two windows.

Each level comes from a DAC whose legs all meet at its output (legs of 2^i/32 of the conductance, 0.85 kOhm out). Such a DAC draws Vref B (32 - B)/(1024 Rout), which depends on the level and not on the bit pattern. The P and N DACs draw the same, and 13 resistors top the pair up to a near constant:
- A resistor from P leg i to N leg j conducts when bits i and j are equal. Conductances of 2^(i+j)/(512 Rout) together give Vref (B - 16)^2/(512 Rout) above a constant.
- Resistors from the bit 3 and bit 4 legs to the far reference conduct when the bit is 0 and take out what remains.
- Terms under 1/64 of the largest are left out, which leaves 0.023 Vref/Rout of spread.

The resistors ride on the existing leg switches, so no device is added for the balance. The output resistance is about 0.95 kOhm at ss_cold against about 1.25 kOhm for the R-2R DAC, which also brings the level settling inside its limit.

## Results

`signoff sim signoff/crest_pipe.toml ladder_check --corner C`, 2026-12-21. The R-2R column at ss_hot was run as a plain ngspice deck on the old netlist.

| figure | corner | R-2R | ring and balanced DACs |
|---|---|---|---|
| tap_step_mv | tt | 1.091 | 0.027 |
| | ss_cold | 0.981 | 0.026 |
| | ss_hot | 0.966 | 0.026 |
| | ff_cold | 1.218 | 0.030 |
| vref_move_mv | tt / ff_cold | 8.73 / 9.68 | 0.14 / 0.17 |
| vcal_settle_pct (unsettled) | ss_cold / ss_hot | 0.172 / 0.167 | 0.015 / 0.025 |
| flash_err_mv | tt / ss_cold / ss_hot / ff_cold | 6.84 / 13.64 / 10.56 / 4.77 | 5.30 / 9.64 / 7.92 / 3.97 |
| vcal_err_pct | tt / ss_cold | 48.7 / 104.9 | 11.8 / 25.0 |
| idle current (uA) | tt / ss_cold / ss_hot / ff_cold | 608 / 542 / 543 / 678 | 481 / 432 / 431 / 535 |
| current during +15 and -1 (uA) | tt / ss_cold / ff_cold | 991 / 877 / 1108 | 494 / 440 / 550 |

An operating-point sweep over all 32 level codes and all 8 shifts, in a development run, holds the reference current within 11.4, 10.2 and 12.5 uA at tt, ss_cold and ff_cold, and T20 within 0.03 mV, so the bench's ten codes are not a lucky choice. The levels are monotonic in B at all three. The idle code gives VCALP - VCALN of 2.7 mV at tt and 5.8 mV at ss_cold, against -13.7 and -29.4 mV with the R-2R DACs.

The R-2R ladder missed the settling limit at ss_cold and ss_hot (0.172% and 0.167% unsettled against 0.05%), on levels plus and minus 1 after a step of 16 codes. The new ladder stays under 0.025% at every corner.

Taking out the flash DACs alone (two 39-segment windows, 142 MOS, R-2R level DACs kept) gave 0.55 mV at tt and 0.48 mV at ss_cold, with 0.166% unsettled at ss_cold.

## Cost

- The ladder holds 126 MOS (112 before). The converter holds 1,926, with the bias block's two gate boosters two MOS smaller.
- The switches are wide: 16 ring switches of 80 um, and 116 um of PMOS and 77.5 um of NMOS in each level DAC, with fingers of 5 um at most. That is 1,670 um of switch width against 1,000 um before.
- The balance resistors carry their current through the leg switches, which moves the levels by a few mV (inside the level error above).
- The level pair draws a near-constant 0.29 mA at tt, where the R-2R pair drew about 0.19 mA at the idle code and up to 0.5 mA in calibration. The ring's 0.1 mA replaces about 0.33 mA of flash DACs, so the ladder as a whole draws less at every code.

The tap move is now so far below its limit that `signoff` took it for a figure in the wrong unit ("not measured"). The `ladder_check` bench in `signoff/blocks.toml` therefore lists `tap_step_mv` in `as_printed`.
