# Residue common mode: which phase the CMFB regulates

The switched-capacitor CMFB of `ota` shares Cr onto CMC while the OTA idles and only refreshes it while the OTA amplifies. In the amplify phase CMC is held by the load gates (about 1 pF) and coupled to the outputs through Cc alone. The output common mode at the end of the amplify phase, which the next stage samples, is therefore set without feedback: it is wherever the tail current of the amplify phase meets the load current fixed by the CMC of the idle phase.

The two currents differ because the top-plate common mode differs between the phases. While idling, the top plates sit at VCMI. While amplifying, they move by about 0.64 of the stage's input common-mode error (19.3 mV for a 30 mV error at tt, read in `residue_cm`). The tail has 0.105 V of headroom and converts that into current.

## Measured sensitivities

DC operating points of one OTA at scale 1, with both outputs held at 600 mV, solve for the load gate voltage that balances the tail. The replica columns give the VBN that each reference makes, minus that gate voltage.

| corner | gate change per mV of top-plate CM | present VBN error | own-tail replica error |
|---|---|---|---|
| tt | 0.51 mV | +14.4 mV | -0.5 mV |
| ss_hot | 0.66 mV | +12.2 mV | -5.1 mV |
| ss_cold | 0.36 mV | +6.0 mV | -1.6 mV |
| ff_cold | 0.39 mV | +17.3 mV | +1.6 mV |

- The own-tail replica is a 13.9 um tail on IB, a pair of two 1.88 um devices gated by INP and INN, and the present diode. Its source sits where TAIL does, so it follows the top plates too: with them 20 mV high it stayed within 0.3 mV (tt) to 4.0 mV (ss_hot) of the needed gate voltage.
- A wider tail does not help. The tail current falls by 1.57 mS times the top-plate shift at tt. Two, three and four times the width (same ratio to the bias diode) brought the tail slope at tt only to 1.32, 1.20 and 1.12 mS, because the tail is at its knee.
- Even with an exact reference, a CMFB that regulates during the amplify phase leaves 0.36 to 0.66 of the top-plate shift on the output unless the reference sees the amplify-phase top plates. At tt that is about 10 mV on r1 for a 30 mV input error.

## Attempts

Every figure comes from `residue_cm` at tt (ten conversions, plain ngspice) and `settle` at ss_hot through `signoff sim`. Device changes are per OTA.

| design | MOS | vincm | r1 | r2 | r3 | r4 | settle ss_hot (ns) |
|---|---|---|---|---|---|---|---|
| present | 0 | 0.60 | 595.9 | 593.1 | 587.6 | 585.7 | 8.03, 8.16 |
| present | 0 | 0.57 | 562.8 | 558.0 | 551.2 | 548.6 | |
| A: Cr phases swapped, Cc kept | 0 | 0.60 | 635.4 | 644.1 | 647.3 | 648.2 | |
| A | 0 | 0.57 | 621.6 | 639.6 | 645.6 | 647.7 | |
| C: outputs reset to VCM while idle, Cr on the outputs, no Cc (Cr 60 fF) | -3 | 0.57 | 1112 | 1125 | 1151 | 1071 | |
| D2: C with the own-tail replica held on VBN while amplifying, Cr 120 fF | 0 | 0.57 | 995.0 | 802.9 | 715.1 | 699.4 | 36.4, 36.4 |
| F: present set plus a second set on the outputs, own-tail replica | +3 | 0.57 | 622.1 | 659.7 | 664.3 | 670.1 | 12.79, 8.22 |
| F2: F without the VBN capacitor | +3 | 0.57 | 620.1 | 648.5 | 649.5 | 650.9 | |
| F5: F2 with the second set at 180 fF | +3 | 0.57 | 688.1 | 661.0 | 641.7 | 644.8 | 13.72, 8.79 |

- A confirms the cause. Regulating during the amplify phase removes the propagation (r4 is 648 mV at both input common modes), but with only Cc on CMC while idling, the idle output common mode strays by hundreds of millivolts and the loop was still converging after ten conversions.
- C and D fail at start-up. When CMC falls below the load threshold, the 1 um reset switches cannot hold the outputs against the tail, and the refresh then takes the wrong reference. Wider (4 um) reset switches and the held replica let `cmfb_start` pass at tt (437 to 587 ns for D2, 312 to 537 ns with Cr at 180 fF), but from the disturbed start of `residue_cm` and `settle` the stages had not recovered after ten conversions.
- F is the structure that should be exact in the steady state. The idle set puts the idle output common mode at VCM + Vg(idle) - VBN(amplify). The amplify set, refreshed against that output, then puts the amplify output at VCM plus twice the replica error, whatever the top plates do. It has a slow mode that we have not explained yet: in F2 the stage-2 output at the end of its amplify phase fell 758, 771, 740, 705, 678, 660, 648 mV over conversions 3 to 9. Its first measured conversion in `settle` misses the 10 ns limit for the same reason.

## Hazards met on the way

- The `.ic` presets of the stage decks do not hold. At 1 ps, CMC of stage 1 reads 0.355 V and VBN 0.02 V against presets of 0.635 V, so every design starts disturbed and must recover inside the warm-up conversions.
- `settle` and `residue_cm` preset `xa.ap` and `xa.an`. A design without those nodes needs the lines edited, which was done in the copies behind the rows above.

## Next steps

- Find F's slow mode before sizing it. The amplify set takes its reference from the idle output common mode, so the two sets may partly cancel each other's correction from one conversion to the next. A run of a few hundred nanoseconds of the `cmfb_start` stages with a top-plate step in the amplify phase should show the rate per conversion faster than `residue_cm`.
- If F converges, check `ota_loop`, `cmfb_start` and `settle` at every corner. The amplify phase carries 60 fF more per output than now.

## F2's slow mode

We looked for the slow mode in three decks, all at tt:
- `benches/cm_step.sp` is one stage-1 OTA with the `cmfb_start` load. Cf stays on the output and the top plates are reset to VCMI while idle. The sampling capacitors' bottom plates sit `dcm` below VCM while idle, so a `dcm` of 30 mV raises the amplify-phase top plates by about 9 mV, as a 0.57 V input does. It runs 25 conversions in 10 s.
- A shortened `residue_cm`, with stages 1 to 3 only and the ladder taps from sources, repeats the full deck's drift in about 200 s instead of 390 s (a development deck, not kept).
- `residue_cm` and `settle` as they are, with the candidate OTAs below (development netlists, not kept in the project).

### Cause

The two sets do not undo each other's correction. The amplify set carries the idle-phase error into the amplify phase unchanged, and only the idle set corrects it. If the load gates held CMC at the voltage that each phase needs, a conversion would leave Cc/(Cc + Cr) of the error, 0.25 for F2.

They do not hold it while amplifying. Through Cf the top plates follow the output common mode, and the tail turns that into current, so CMC must move by 0.29 mV per mV of output (A = 3.4 from CMC to the output, read over conversions 6 to 9 of the short deck). The 1 pF of load gates (Cg) takes a share of every correction. The replica's VBN follows the same top plates (k = 0.37 mV per mV), so the idle set's reference moves with the error that it corrects. To first order the error left after each conversion is

    rho = (Cc + Ca) / (Cc + Ca + (Cg + Cc + Ca)/A)  x  ((Cg + Cc)/A + Cc + k Cr) / (Cc + Cr)

with Cc, Ca and Cr the totals on CMC of the fixed capacitors, the amplify set and the idle set (120, 120 and 356 fF in F2). The first factor is what the amplify phase keeps of the idle error, and the second is what the next idle phase hands back.

| design | Cc (fF) | Ca (fF) | Cr (fF) | rho, model | rho, short deck |
|---|---|---|---|---|---|
| F2 | 120 | 120 | 356 | 0.49 | 0.55 to 0.7 |
| N1: F2 without Cc | 0 | 120 | 356 | 0.32 | 0.45 to 0.6 |
| N2: N1 with Ca = Cr | 0 | 356 | 356 | 0.56 | 0.70 to 0.75 |

The model reads 0.1 to 0.25 low, but it ranks the designs correctly. The present CMFB leaves about 0.5 in the same deck. F2 also starts far out: the disturbed start put stage 1's idle output near 800 mV, and at about 0.6 per conversion several millivolts are left after ten conversions.

The same gate charge sets the steady state, which is why F2 is not exact. Solving both phases' charge balance with the top plates moved by d in the amplify phase gives

    output change = M g d / (1 - M/A),   M = Cg (Ca - Cr) / (Cr (Cc + Ca))

where g is the gate change per mV of top plate (0.51 at tt). It is zero only for Ca = Cr. F2's argument held only with the gates at a fixed voltage. `cm_step` confirms it:

| design | output, dcm 0 (mV) | output, dcm 30 mV (mV) | change (mV) | top-plate change (mV) |
|---|---|---|---|---|
| present | 595.0 | 575.6 | -19.4 | 8.9 |
| F2 | 606.1 | 599.1 | -7.0 | 9.8 |
| N1 | 607.7 | 598.5 | -9.2 | 8.8 |
| F5: F2 with Ca = Cr | 602.5 | 602.9 | +0.4 | 10.6 |
| N2 | 602.8 | 603.4 | +0.6 | 10.1 |

Outputs are at the end of the amplify phase of conversion 24. So Ca = Cr removes the dependence on the top plates, but it raises rho to 0.64 (F5) or 0.56 (N2) in the model and puts three to four times the present amplify-phase load on each output.

### Edge capture in the MDAC

In the MDAC the outputs are kicked at every phase edge, by the next stage's sampling switches and the flip-around switches. The sets leave CMC on GA and GS, which fall after those kicks. With N1 in the short deck at 0.60 V, stage 1's output common mode had fallen by 27 mV when XSRA opened, so each conversion the amplify set took away about 2.8 fC more than its value at rest, and the output settled near 621 mV. `cm_step` has no such kicks.

To check this, XSRA and XSRB of stage 1 only were driven from two extra gate boosters on P2E and P1E in the short deck, so that they open before the kicks. At the end of the tenth amplify phase, stage 1's output common mode was:

| design | CMC switches | 0.57 V | 0.60 V |
|---|---|---|---|
| present | GA, GS | 561.5 | |
| F2 | GA, GS | 606.1 | 626.5 |
| F2 | early | 587.5 | 607.2 |
| N1 | GA, GS | 594.3 | 621.2 |
| N1 | early | 578.4 | 604.6 |
| N2 | early | 607.4 | 607.5 |

The early gates remove 16 to 19 mV of offset. With Ca below Cr the dependence on the input common mode stays (20 to 26 mV for 30 mV), as the sizing above predicts. With Ca = Cr and early gates it is gone. In a 412 ns run, stage 1 of N2 read 599.4 and 601.8 mV at the 16th conversion and was within 4 mV from the 11th. Stage 2 kept the normal gates and drifted to 636 mV, as expected from the edge capture.

### Runs

Two designs were run through the sign-off benches at the four corners, both with 3 more MOS per OTA than the present one (19 instead of 16):
- N1 is F2 without Cc. It fits the present ports.
- E is N2 with XSRA and XSRB on two new gates, GAE and GSE, which rise with GA and GS and fall with the early phases. In the runs below they come from two more `gateboost` instances on P1E and P2E in the deck, and the stages pass them on. In the design the bias block would make them, with 18 more MOS there.

N1 has 317 um2 of MIM per OTA at scale 1 and E has 475 um2, against 513 um2 now (the VBN capacitor goes).

| run | design | input CM | r1 | r2 | r3 | r4 | worst (mV) |
|---|---|---|---|---|---|---|---|
| `residue_cm` tt | N1 | 0.57 | 595.0 | 616.4 | 627.0 | 633.2 | 33.2 |
| `residue_cm` tt | N1 | 0.60 | 621.8 | 637.8 | 643.8 | 644.4 | 44.4 |
| `residue_cm` tt | F2 | 0.60 | 627.4 | 640.4 | 636.2 | 634.5 | 40.4 |
| `residue_cm` tt | E | 0.57 | 602.6 | 594.4 | 601.0 | 608.1 | 8.1 |
| `residue_cm` tt | E | 0.60 | 603.4 | 594.7 | 601.9 | 608.4 | 8.4 |

E holds every residue within 8.4 mV of 600 mV, and the residues move by less than 1 mV when the input common mode moves by 30 mV.

| `settle` at ss_hot | conversion 6 (ns) | conversion 8 (ns) |
|---|---|---|
| present | 8.03 | 8.16 |
| N1 | 12.20 | 7.89 |
| E | 10.41 | 8.75 |

The limit is 10 ns. N1 ran through `signoff sim`, and E through the same deck with the extra boosters and ports. E misses at conversion 6, where the common mode is still recovering from the disturbed start. At conversion 8 it is 0.6 ns slower than now, which is the cost of 180 fF instead of 60 fF per output while amplifying.

With both sets at 120 fF per output instead (E4), `settle` at ss_hot printed 12.78 ns at conversion 6 and 8.17 ns at conversion 8. `residue_cm` at 0.57 V gave 609.9, 591.2, 592.6 and 603.2 mV, but r4's difference read -112 mV instead of about -165 mV, which we did not look into. Smaller sets slow the loop and cost more at conversion 6 than they save at conversion 8.

E was also run through `ota_loop` and `cmfb_start` while `settle` was still running, because both take under a minute (plain ngspice, corner lines changed, GAE and GSE tied to GA and GS):

| run | figure | E | present |
|---|---|---|---|
| `ota_loop` ss_hot | pm_deg | 102.7 to 103.0 | 103.4 to 103.7 |
| `ota_loop` ss_hot | ugf_mhz | 144 to 149 | 164 to 168 |
| `ota_loop` ss_hot | gm_ms | 2.73 | 2.73 |
| `ota_loop` ff_cold | pm_deg | 100.1 to 100.3 | 100.5 to 100.7 |
| `ota_loop` ff_cold | ugf_mhz | 234 to 243 | 266 to 273 |
| `cmfb_start` ss_hot | settle_ns | 187 to 462 | |

Its final common mode in `cmfb_start` was 609 to 610 mV.

### Next steps

- Make GAE and GSE in the bias block and add the ports to `stage` and the stage wrappers.
- Get `settle` under 10 ns at conversion 6. E's loop leaves 0.5 to 0.6 of its error per conversion in the short deck (0.7 to 0.75 without the early gates), because the 1 pF of load gates meets an amplify-phase gain of only 3.4. Shorter loads would help but cost gain (see `ota-gain.md`). Another option is to start CMC near VBN in the first conversions.
