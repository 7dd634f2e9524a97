# Coherent sine through the transistor converter

`make sine` runs the bench `adc_ramp` with `ADC_RAMP_INPUT=sine`. The stage cells are fitted as for the ramp, and the whole transistor converter then converts a -1 dBFS sine (0.3565 V differential peak about VCM = 0.6 V, through the bench's 50 ohm a side) at bin 61 of 128, 19.0625 MHz at 40 MS/s. The decks are the ramp's with only the input sources changed, one SIN source a side. The two chunks run in parallel as for the ramp, each after four warm-up conversions from the fit run's state: chunk 1 records samples 0 to 63 and chunk 2 samples 64 to 127, and the sine is one function of time in both, so the 128 samples form one coherent record. The sample phases sit half a step off zero, so no sample is exactly zero and both chunks start within 9 mV of mid-scale.

The words are corrected with the coefficients of the same run and analysed by `tools/spectrum.py` (one FFT without a window, DC left out, full scale 1024 words). The sampled input, v(INP) - v(INN) at the fall of P1E, goes through the same analysis and shows that the chunks join into one sine. The bench writes every sample's input, decisions, corrected and uncorrected word, residues and residue common modes to `sine_result.txt` in its run folder.

## Result at tt

Run on 2026-12-21 (`make sine`, on the circuit of commit dc65ca6, twelve warm-up conversions a chunk, 5,963 CPU-seconds: 515 for the fit and 5,448 for the two chunks):

| figure | value |
|---|---|
| sampled input, level and SNDR | -0.792 dBFS, 85.3 dB |
| corrected words, level | -0.820 dBFS |
| SNDR, corrected (uncorrected) | 47.27 dB (41.09 dB) |
| SFDR, corrected (uncorrected) | 54.61 dB at bin 57 (44.50 dB at bin 55, the 3rd harmonic) |
| SNR, THD, corrected | 47.81 dB, -56.62 dB |
| stage 1's delay behind v(INP) | 617 ps |
| each stage against its own coefficients, referred to the input | 1.36 LSB (stage 1), then 0.11 to 0.02 LSB |
| residue common mode, stages 1 to 7 | 594, 589, 583, 573, 563, 551, 524 mV |
| power | 2.97 mW |

The first run, with the ramp's four warm-up conversions a chunk, gave 44.57 dB (40.58 dB uncorrected) and 53.59 dB SFDR; the start-up below cost it about 2.7 dB. The stage-1 delay is the sampling network's, with the 0.3% amplitude loss that a single pole at 260 MHz gives, and costs no SNDR. The specification's sndr and sfdr rows are judged on the model with 4096 points; this run is not a row. The model at tt gives its own figures beside it in the README.

## Start-up of each chunk

With four warm-up conversions the residue common modes had not settled when a chunk recorded its first sample. In both chunks alike they started 30 mV (stage 1), 67 mV (stage 2) and 95 mV (stage 3) above their final values and settled over about ten conversions. Against its own coefficients, stage 1 erred by 4.3 LSB on the first sample, and on the next ones by a gain error that fell from about 2% to 0.2% by the ninth sample. The ramp hides this, because its first samples sit near mid-scale with small residues; the sine swings full scale through the warm-up. The sine's chunks now warm up for twelve conversions (`tools/adc_sine.py`), and stage 1 then agrees with its coefficients within 1.36 LSB at worst.

## Outer flash comparators

The flash's outer comparators never trip, in both runs: F0 is 1 and F2 is 0 in every sample, while r7 spans -0.988 to +0.988 Vref. In the first run 42 of the 128 samples were one flash bin off, which is up to 0.5 Vref at r7 and about 1.2 LSB at the input. The middle comparator switches at 0.

The comparators' effective thresholds, read from the first run's residues and decisions after the start-up, grow along the pipeline as the residue common mode falls below the 600 mV of the reference taps:

| comparators | input common mode | thresholds, nominally 0.25 Vref |
|---|---|---|
| stage 2 | 595 mV | 0.26 to 0.30 Vref |
| stage 3 | 592 mV | 0.32 to 0.35 Vref |
| stage 4 | 587 mV | 0.39 to 0.41 Vref |
| stage 5 | 578 mV | 0.35 to 0.43 Vref |
| stage 6 | 569 mV | 0.44 to 0.49 Vref |
| stage 7 | 557 mV | 0.51 to 0.55 Vref |
| flash, outer (nominally 0.5 Vref) | 531 mV | beyond 0.99 Vref |

Stage 7 trips at twice its nominal threshold, and the flash at the same ratio would need more than 1 Vref, so the residue common mode (`residue_common_mode` in `signoff/pending`) explains the lost bins. Stage 7 at 0.55 Vref is also past the 0.5 Vref that the redundancy covers. The ramp shares the common mode and loses the same bins: in its run at tt on commit dc65ca6, F0 is 1 and F2 is 0 in all 128 conversions, which its 3 LSB bound does not show.

## Error budget of the first run

The rms error of the first run's corrected words against the best sine through them, with the SNDR that each error would give. These come from its saved record, not from an FFT, because dropping samples breaks the coherent record. The corrected words erred by 0.97 LSB rms, where the quantisation alone gives about 0.3 LSB.

| record | rms error | SNDR equivalent |
|---|---|---|
| as converted | 0.97 LSB | 44.6 dB |
| without the first 8 samples of each chunk | 0.69 LSB | 47.5 dB |
| with the flash bin taken from r7 | 0.86 LSB | 45.7 dB |
| both | 0.47 LSB | 50.9 dB |
| both, with r7 itself as the last residue | 0.25 LSB | 56.6 dB |
