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
