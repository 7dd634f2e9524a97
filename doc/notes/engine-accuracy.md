# Accuracy of the engine's coefficients

The specification asks the engine to land alpha1 and g within 0.1% of the block-fitted values and alpha3 within 5%, in every stage, from ideal start values and within 16,384 conversions. The engine converges and corrects well: in every case of its testbench the calibrated SNDR of the model is within 0.3 dB of the SNDR that the model's true coefficients give (52.1 against 52.3 dB at seed 1). The coefficients of stages 3 to 7 and alpha3 of stages 1 and 2 miss their bars, as the architecture foresaw for a back end read through the shifted 2-bit flash alone.

## What limits it

- Each stage is read by the stages after it. With the shifted flash, the back end of stage 7 resolves Vref/16, and stage 7 may only use the levels 1, 4 and 8 (larger ones leave the shifted flash's range). The reading of each level then carries a fixed quantisation error of up to Vref/32, which no number of conversions averages out: alpha1 and g of stage 7 land 3% to 5% off. Stages 6 and 5 land 1% to 1.5% off, stages 3 and 4 about 0.5%.
- Those errors make the back end's transfer uneven (an error pattern of about 2 mVref at stage 3's input), and stages 1 and 2 read their levels and residues through it. alpha3 is the weakest direction of the fit: with the levels 1, 4, 8, 12 and 15 in both signs, the part of D_res^3 that alpha1 cannot take is about 18 times smaller than the level itself, so 0.1 mVref of reading error moves alpha3 by about 8%.
- The ladder still holds part of the idle code when the sub-DAC takes a level in step 2 (0.044% at tt, from the ramp's fit), which lowers alpha1 by as much. It is the ladder's settling; the engine cannot see it.
- With stages 3 to 7 given their true coefficients and only stages 1 and 2 calibrated (a development run), alpha1 and g of stage 1 land within 0.11% and alpha3 of stage 2 within 13%: the reading noise of the short back end alone keeps alpha3 of stage 2 outside 5% with the conversions that the schedule can give it.

## Attempts

Attempts 1 to 3 are `tools/engine_bench.py` (`signoff sim signoff/crest_pipe.toml engine --corner tt`) on 2026-12-21, worst over seeds 1 to 5 and the planted offsets, with the case file of the model bench's second block round (`tests/cases/model_tt.json` at that time) and the engine before its accumulators and multiplier were shared.

| attempt | change | conversions | alpha1 | g | alpha3 |
|---|---|---|---|---|---|
| 1 (kept) | 32 readings a level in step 1, 2,304 conversions in step 2 of stages 1 and 2 | 14,854 | 4.67% (stage 7) | 4.09% (stage 7) | 62.7% (stage 2) |
| 2 | 128 readings a level for stages 1 and 2, 2,048 conversions in their step 2 | 16,262 | 4.67% | 4.09% | 99.0% |
| 3 | 16 shift positions Vref/32 apart in the engine and the model's flash (not in the macro, whose shift is Vref/16) | 14,854 | 3.85% | 4.04% | 60.4% |

More conversions for stages 1 and 2 did not help, and neither did twice the shift positions.

The engine as it stands (attempt 1's schedule, one gain and one offset accumulator shared by steps 2 and 3, stage 1's multiplier shared with the estimator, the LMS error registered) was run again on 2026-12-22 with the case file written by the model bench at tt from its final block simulations, worst over the twenty seeds and the planted offsets (`signoff sim signoff/crest_pipe.toml engine --corner tt`, 279 CPU-seconds):

| stage | alpha1 | g | alpha3 |
|---|---|---|---|
| 1 | 0.30% | 0.30% | 90.7% |
| 2 | 0.66% | 0.64% | 177.3% |
| 3 | 0.33% | 0.34% | |
| 4 | 0.46% | 0.56% | |
| 5 | 1.75% | 1.43% | |
| 6 | 1.90% | 1.20% | |
| 7 | 4.10% | 3.69% | |

The block-fitted alpha3 of stages 1 and 2 is small at tt (0.0054 and 0.0061), so 177% is an absolute error of about 0.011, the size that the reading error above gives. Calibrated, the model's SNDR stays within 0.5 dB of the SNDR with the true coefficients in every judged case (52.15 against 52.53 dB with the planted offsets). The rows `engine_alpha1`, `engine_g` and `engine_alpha3` stay on `signoff/pending` with these figures. What would move them is a finer back end for the calibration (more flash comparators or a finer shift in the ladder's ring) or noise at the back end's input as dither, both changes of the macro.
