# Residue common mode along the pipeline

A whole-converter run of the first cut showed each residue's common mode lower than the one before: 597, 582, 568, 539, 517, 486 and 456 mV for stages 1 to 7 against VCM = 600 mV. The comparators of stages 3 to 7 compare their input against reference taps at 600 mV, so their thresholds moved by 34 to 221 mV and used up the redundancy.

Two causes, measured with `benches/residue_cm.sp` (stage 1 to stage 4 with a stage-3 load, a fixed 40 mV input, input common mode 0.57, 0.60 or 0.63 V):
- The CMFB switches were 1 um at every scale while Cc and Cr scale with the stage. The quarter-scale OTAs took four times the injected charge per farad. In a deck of one OTA with its MDAC capacitors the output common mode sat at 579, 564 and 548 mV for scale 1, 0.5 and 0.25. The switches now scale with the capacitors (582 mV at every scale in the same deck).
- The tail of the PMOS pair has about 0.1 V of headroom and turns a change of the top-plate common mode into current (about 1.6 mS at tt). A bottom-plate-sampled MDAC moves its top-plate common mode with its input common mode, and the switched-capacitor CMFB refreshed the loads to a fixed VBN, so the output followed the tail current. Each stage passed on about 1.1 times its input's common-mode error.

Attempt for the second cause: VBN from a replica of the input pair on the tail (one 5 um finger a side, 1/13 of the tail current) into a diode at the loads' current density, so that the CMFB refreshes the loads to the gate voltage that the amplify phase needs. `residue_cm` at tt (plain ngspice, 2026-12-21):

| input common mode | r1 | r2 | r3 | r4 | worst deviation |
|---|---|---|---|---|---|
| 0.60 V, first cut | 596.6 | 585.2 | 569.0 | 550.8 | 49.2 |
| 0.60 V, switches scaled | 596.6 | 589.7 | 579.9 | 572.3 | 27.7 |
| 0.57 V, switches scaled | 563.4 | 554.7 | 542.5 | 533.8 | 66.2 |
| 0.60 V, switches scaled and replica | 606.7 | 604.2 | 593.2 | 583.2 | 16.8 |
| 0.57 V, switches scaled and replica | 576.8 | 577.1 | 568.8 | 562.2 | 37.8 |

The first three rows ran on the MDAC before its D = 0 part was added (Cs/Cf of 9/8), the last two on the present one. With the replica a stage passed on about 0.77 of its input's error instead of 1.1. But the replica shares the tail with the pair, and as VBN settled after each amplify edge its drain voltage moved the split of the tail current, so the residue crept by 0.5% over several nanoseconds. `settle` at ss_hot went from 8.16 ns to 10.8 ns (limit 10), and 12.1 ns with more capacitance on VBN, 10.8 ns with none. The replica was taken out; the switch scaling stays.

The plan's few millivolts are not reached. `adc_ramp` prints every residue's common mode (`cm_r1_mv` to `cm_r7_mv`) at every corner, and the miss is listed. Next steps, not tried: a cascode on the replica's drain so that VBN cannot move its current; matching the replica's and the loads' finger widths at quarter scale; a larger Cc against the 1 pF of load gates, which couples only 0.06 of an output change onto CMC while amplifying.

The cause was then found and four more CMFB structures tried, none of them taken (`doc/notes/residue-common-mode-cmfb-phase.md`): the CMFB regulates the idle phase, while the next stage samples the end of the amplify phase, where the top plates have moved with the input common mode.
