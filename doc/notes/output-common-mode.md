# Output common mode of the residue amplifiers

The ramp misses at ss_hot (7.66 LSB) and ss_cold (4.65 LSB), both at 1.08 V, and stage 1 is the stage that departs from its own coefficients there. We tried a lower output common mode for the residue amplifiers, to give the input pair more drain-source voltage at the high output. The trial circuit held every CMFB at VOCM, 0.55 V, made in the bias block by an rppd divider from VCM (2 kOhm over 22 kOhm, 25 uA) and held by 2 pF of cap_cmim. The stage cells' VCM pins took VOCM, since that pin goes only to the OTA, and the comparators of stages 2 to 7 took the taps T16 and T08 (0.60 and 0.50 V, plus and minus Vref/4 about 0.55 V). Stage 1 kept T20 and T12 because its input sits at VCM, and the flash was unchanged.

The trial does not reach its aim, and it moves the residue common mode along the pipeline, so it was not taken. The circuit keeps its CMFB target at VCM. The figures below compare the present circuit ("before") with the trial ("after").

## What limits the swing at 1.08 V

At ss_hot the tail node of the stage-1 OTA sits at 0.97 V while it amplifies. With the residue at +0.164 V per side (-0.82 Vref is the same level on the other side) and the old common mode, `ota_swing` gives:

- 0.20 V across the input device of the high output (0.771 V), against its saturation voltage of 0.22 V. Its output conductance rises from 123 uS at zero to 366 uS.
- 0.44 V across the NMOS load of the low output, against its saturation voltage of 0.40 V (24 um / 2 um at 310 uA). Its output conductance rises from 40 uS to 76 uS.

The two saturation voltages and the 0.33 V between the high and the low output take 0.95 V of the 0.97 V under the tail, so the stack has 20 mV to share. A lower output common mode only moves the compression from the pair to the loads. With the trial the pair has 0.214 V (326 uS) and the load 0.42 V against 0.41 V (100 uS). With the amplify-phase common mode pinned by a servo in a scratch form of the same bench, the deviation at +0.164 V per side at ss_hot was 3.80, 3.74, 3.55, 4.59 and 5.95 mV for 0.55, 0.60, 0.575, 0.525 and 0.50 V, so no value helps much at ss_hot. At ss_cold the pair alone limits, and lower is better down to 0.5 V (1.22 mV at 0.55 V, 1.01 mV at 0.50 V, 1.66 mV at 0.60 V).

Two effects take back about half of the 50 mV:

- Stage 1 samples its input at VCM, and its Cf plates then go to outputs at the lower common mode. The top plates fall by about 20 mV, the tail node with them, and the tail (0.105 V of headroom) turns this into current. While amplifying, the stage-1 output common mode falls by only 24 mV (607 to 583 mV at ss_hot and 610 to 585 mV at tt in `ota_swing`, 596 to 572 mV at tt in `residue_cm`), and the pair gains 13 to 18 mV of drain-source voltage.
- The CMFB regulates the idle phase (see the note Residue common mode: which phase the CMFB regulates). Stages 2 to 7 sample a residue near 0.55 V, and Cs then goes to the references at 0.6 V. Their top plates rise, and every stage's residue lands lower than its input. The next stage samples bottom-plate but does care, because its top plates carry that difference.

## Linearity of the stage-1 OTA

The bench `ota_swing` holds the scale-1 OTA in its amplify configuration: Cs and Cf sample 0.6 V with the top plates at VCMI, then Cs takes a slow differential drive about 0.6 V and Cf the opposite output. A servo sets CMC in the operating point and lets go when the sampling phase ends, so CMC floats as in a real amplify phase. Each level prints the OTA's incremental gain over 20 mV of output, the residue's deviation from the line through plus and minus 20 mV, the output common mode and the smaller source-drain voltage of the pair. The "before" figures are from `make swing` on the present circuit; the "after" figures are from the same deck on the trial circuit, with the OTA's CMFB target on VOCM.

| corner | gain at 0 (dB) | gain at +0.164 V | deviation at +0.164 V (mV) | gain at +0.21 V | deviation at +0.21 V (mV) | common mode (mV) | pair VSD at +0.164 V |
|---|---|---|---|---|---|---|---|
| tt, before | 26.56 | 25.44 | -0.65 | 24.37 | -1.58 | 610 | 0.319 |
| tt, after | 26.59 | 25.49 | -0.64 | 24.39 | -1.56 | 585 | 0.335 |
| ss_hot, before | 24.49 | 19.62 | -3.89 | 15.44 | -10.70 | 607 | 0.201 |
| ss_hot, after | 24.62 | 19.99 | -3.58 | 15.88 | -9.90 | 583 | 0.214 |
| ss_cold, before | 24.88 | 22.38 | -1.71 | 19.65 | -4.64 | 604 | 0.209 |
| ss_cold, after | 25.04 | 22.96 | -1.40 | 20.70 | -3.70 | 574 | 0.227 |
| ff_cold, before | 27.55 | 27.07 | -0.27 | 26.71 | -0.59 | 614 | 0.438 |
| ff_cold, after | 27.53 | 27.06 | -0.26 | 26.70 | -0.58 | 586 | 0.455 |

The negative levels give the same figures with the opposite sign of deviation. At ss_hot the gain still falls by 4.6 dB from zero to 0.164 V per side, and the pair stays below its saturation voltage. An odd cubic fitted to the same transfer over plus and minus 0.19 V per side leaves 0.32 LSB (input-referred) at ss_hot with the trial and 0.36 LSB before, far less than the 5.0 LSB by which stage 1 departs from its own fitted coefficients in the ramp at ss_hot. The static shape alone does not account for that miss.

## Residue common mode along the pipeline

`make cm` at tt (stages 1 to 4, 40 mV input at 0.6 V), and the same deck at ss_hot in a scratch copy:

| circuit | r1 | r2 | r3 | r4 | worst error |
|---|---|---|---|---|---|
| tt, before (against VCM) | 596.2 | 595.1 | 591.0 | 590.3 | 9.7 mV |
| tt, after (against VOCM, 549.4 mV) | 571.8 | 545.2 | 514.8 | 488.9 | 60.5 mV |
| ss_hot, before (against VCM) | 599.0 | 602.3 | 601.1 | 607.5 | 7.5 mV |
| ss_hot, after (against VOCM, 549.8 mV) | 579.0 | 560.1 | 533.2 | 516.1 | 33.7 mV |

Stage 1 sits above VOCM for the first reason above, and each later stage lands 17 to 30 mV below its input.

The comparator's threshold follows the difference between the common modes of its input and its reference pair by a little more than one for one. In scratch copies of `cmp_offset` at tt, an input 30, 50 and 60 mV below the taps' common mode (0.52 V against 0.55 V, 0.55 V against 0.60 V, 0.49 V against 0.55 V) moved the trip point by 30, 53 and 70 mV, against 0.6 mV with both at 0.6 V. At stage 4 the residue is 61 mV below T16 and T08, against the 15 mV of systematic threshold error that the redundancy allows, and the flash, still on taps about 0.6 V, would see worse.

## Rows

Every row still held with the trial circuit (`signoff sim signoff/crest_pipe.toml BENCH --corner C -j 1`, one bench and one corner a run).

| row (figure) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle (t_settle_ns), before | 7.429 | 8.159 | 6.970 | 6.582 |
| settle, after | 7.428 | 8.303 | 7.220 | 6.582 |
| settle_50 (err_pct), before | 0.0117 | 0.0661 | 0.0330 | 0.0079 |
| settle_50, after | 0.0133 | 0.0593 | 0.0139 | 0.0109 |
| ota_loop (pm_deg, worst OTA), before | 101.17 | 103.36 | 103.62 | 100.46 |
| ota_loop, after | 100.94 | 102.79 | 103.06 | 100.33 |
| ota_loop (gain_db), before | 26.66 | 24.66 | 24.98 | 27.62 |
| ota_loop, after | 26.90 | 25.21 | 25.53 | 27.73 |
| cmfb_start (settle_ns), before | 337 | 412 | 312 | 287 |
| cmfb_start, after | 337 | 412 | 312 | 312 |
| ladder_check (tap_step_mv), before, T20, T12, T16 | 0.0272 | 0.0263 | 0.0263 | 0.0298 |
| ladder_check, after, with T08 | 0.0528 | 0.0502 | 0.0506 | 0.0571 |

The `ota_loop` gain rises by 0.2 to 0.55 dB because its top plates stay at VCMI, so the pair there gets the full 50 mV. The comparator and its bench are unchanged, and `cmp_offset` at tt gives an offset sigma of 6.44 mV over its 30 samples. In scratch copies of `cmp_offset` with the input and reference common mode at 0.60, 0.55 and 0.50 V, the decision time at 1 mV overdrive at ss_cold was 0.504, 0.543 and 0.649 ns, and at ss_hot 0.394 ns at 0.60 V and 0.411 ns at 0.55 V.

## Open points

- With the present loads the ss_hot compression is set by both halves of the stack, so no output common mode fixes it. Loads twice as wide at the same length (48 um / 2 um, the CMFB reference diode two fingers) together with VOCM at 0.55 V brought the deviation at +0.164 V per side at ss_hot from 3.89 to 2.85 mV in `ota_swing`, with `settle` at ss_hot 8.31 ns and `cmfb_start` at ss_hot 387 ns, but it costs 0.6 dB of gain at tt (26.29 dB in `ota_loop`), which moves g further below its window. It was not taken.
- A lower output common mode needs a residue common mode that holds along the pipeline. A scratch `residue_cm` with ideal CMFB targets of 0.528 V for stage 1 and 0.581 V for stages 2 to 5 still gave 561, 548, 533 and 523 mV at tt and 568, 561, 546 and 541 mV at ss_hot. The offset that each stage needs is the tail's response to its top-plate shift, which the earlier note puts at 0.36 to 0.66 mV per mV over the corners.
