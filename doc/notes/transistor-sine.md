# Coherent sine through the transistor converter

`make sine` runs the bench `adc_ramp` with `ADC_RAMP_INPUT=sine`. The stage cells are fitted as for the ramp, and the whole transistor converter then converts a -1 dBFS sine (0.3565 V differential peak about VCM = 0.6 V, through the bench's 50 ohm a side) at bin 61 of 128, 19.0625 MHz at 40 MS/s. The decks are the ramp's with only the input sources changed, one SIN source a side. The two chunks run in parallel as for the ramp, each after four warm-up conversions from the fit run's state: chunk 1 records samples 0 to 63 and chunk 2 samples 64 to 127, and the sine is one function of time in both, so the 128 samples form one coherent record. The sample phases sit half a step off zero, so no sample is exactly zero and both chunks start within 9 mV of mid-scale.

The words are corrected with the coefficients of the same run and analysed by `tools/spectrum.py` (one FFT without a window, DC left out, full scale 1024 words). The sampled input, v(INP) - v(INN) at the fall of P1E, goes through the same analysis and shows that the chunks join into one sine. The bench writes every sample's input, decisions, corrected and uncorrected word, residues and residue common modes to `sine_result.txt` in its run folder.

## Result at tt

Run on 2026-12-21 (`make sine`, 5,238 CPU-seconds and 49 minutes of wall time on two cores):

| figure | value |
|---|---|
| sampled input, level and SNDR | -0.792 dBFS, 85.3 dB |
| corrected words, level | -0.826 dBFS |
| SNDR, corrected (uncorrected) | 44.57 dB (40.58 dB) |
| SFDR, corrected (uncorrected) | 53.59 dB at bin 45 (44.65 dB at bin 55, the 3rd harmonic) |
| SNR, THD, corrected | 45.15 dB, -53.57 dB |
| stage 1's delay behind v(INP) | 618 ps |
| each stage against its own coefficients, referred to the input | 4.37 LSB (stage 1), then 0.14 to 0.02 LSB |
| residue common mode, stages 1 to 7 | 595, 592, 587, 578, 569, 557, 531 mV |
| power | 2.98 mW |
| CPU | 574 s for the fit, 4,664 s for the two chunks |

The stage-1 delay and figure were computed from the saved record after the run; the run itself printed 21.6 LSB for stage 1, because it still held stage 1 to v(INP). The delay is the sampling network's, with the 0.3% amplitude loss that a single pole at 260 MHz gives, and costs no SNDR. The specification's sndr and sfdr rows are judged on the model with 4096 points. This run is not a row.

The corrected words err by 0.97 LSB rms against the best sine through them, where the quantisation alone gives about 0.3 LSB. The ramp lands within 1.58 LSB at the same corner, which bounds the worst word but not the rms error. Two effects make most of it.

## Start-up of each chunk

The residue common modes have not settled when a chunk records its first sample. In both chunks alike they start 30 mV (stage 1), 67 mV (stage 2) and 95 mV (stage 3) above their final values and settle over about ten conversions. Against its own coefficients, stage 1 errs by 4.3 LSB on the first sample, and on the next ones by a gain error that falls from about 2% to 0.2% by the ninth sample. After the first eight samples of each chunk stage 1 agrees with its coefficients within 0.19 LSB rms.

The ramp hides this, because its warm-up holds the input near mid-scale and its first samples have small residues. The sine swings full scale through the warm-up, so we expect a warm-up of about twelve conversions to be needed (0.4 us more of the converter, about 10% more CPU). We have not run it.

## Outer flash comparators

The flash's outer comparators never trip: F0 is 1 and F2 is 0 in every sample, while r7 spans -0.988 to +0.988 Vref. 42 of the 128 samples are one flash bin off, which is up to 0.5 Vref at r7 and about 1.2 LSB at the input. The middle comparator switches at 0.

The comparators' effective thresholds, read from the residues and decisions after the start-up, grow along the pipeline as the residue common mode falls below the 600 mV of the reference taps:

| comparators | input common mode | thresholds, nominally 0.25 Vref |
|---|---|---|
| stage 2 | 595 mV | 0.26 to 0.30 Vref |
| stage 3 | 592 mV | 0.32 to 0.35 Vref |
| stage 4 | 587 mV | 0.39 to 0.41 Vref |
| stage 5 | 578 mV | 0.35 to 0.43 Vref |
| stage 6 | 569 mV | 0.44 to 0.49 Vref |
| stage 7 | 557 mV | 0.51 to 0.55 Vref |
| flash, outer (nominally 0.5 Vref) | 531 mV | beyond 0.99 Vref |

Stage 7 trips at twice its nominal threshold, and the flash at the same ratio would need more than 1 Vref, so the residue common mode (`residue_common_mode` in `signoff/pending`) explains the lost bins. Stage 7 at 0.55 Vref is also past the 0.5 Vref that the redundancy covers. The ramp shares the common mode, so its flash most likely loses the same bins, but its 3 LSB bound cannot show that. We have not checked it there.

## Error budget

The rms error of the corrected words against the best sine through them, with the SNDR that each error would give. These come from the saved record, not from an FFT, because dropping samples breaks the coherent record.

| record | rms error | SNDR equivalent |
|---|---|---|
| as converted | 0.97 LSB | 44.6 dB |
| without the first 8 samples of each chunk | 0.69 LSB | 47.5 dB |
| with the flash bin taken from r7 | 0.86 LSB | 45.7 dB |
| both | 0.47 LSB | 50.9 dB |
| both, with r7 itself as the last residue | 0.25 LSB | 56.6 dB |
