# Ramp error above 3 LSB

The first whole-converter ramp at tt converted every step, and the correction with the self-measured coefficients took the worst error from 29.1 LSB to 5.42 LSB against the 3 LSB of the row. A fit of all fourteen coefficients to the ramp itself still left 1.8 LSB rms, so the decisions were inconsistent, not the coefficients. `adc_ramp` now prints, for every stage, the worst distance between its residue and what its input, decision and fitted coefficients give, referred to the converter input (`stage1_error_lsb` to `stage7_error_lsb`), and each residue's common mode, so that such an error names its stage.

## Causes found

- The flash sampled onto its comparators' gates alone (about 5 fF), and their kickback moved that node by about 200 mV as they fired, so the outer comparators never tripped. Each flash input now has 250 fF (`spice/flash2.spice`).
- The residue common mode fell along the pipeline (597 to 456 mV), and the comparators of stages 3 to 7, whose reference taps sit at 600 mV, tripped up to 221 mV away from their thresholds (`doc/notes/residue-common-mode.md`).
- The first landing's bench read the residues and decisions from a `linearize` grid of the step, so a read near a phase edge interpolated across it. The decks now write ngspice's own time points.
- Sharing one level DAC between the three fitted stage cells left the levels short of settled, and the fit run's references carried three ladders' current. Each fitted cell now has a ladder and references of its own.
- Each chunk of the ramp starts from the fit run's state. The CMFB of stages 3 to 7 took about four conversions to reach the common mode that the chain gives them, and a chunk with one warm-up conversion erred by 7.4 LSB on its first sample. Each chunk now has four.

## Where it stands

At tt the corrected ramp now lands within 1.84 LSB (5.42 LSB uncorrected), and every stage agrees with its own coefficients within 1.14 LSB referred to the input (`signoff sim signoff/crest_pipe.toml adc_ramp --corner tt`, 2026-12-21). With the present ladder, whose level DACs draw a current that follows the level only, it lands within 1.70 LSB (4.53 LSB uncorrected), stage 1 agrees with its coefficients within 0.75 LSB and the common mode falls to 534 mV at stage 7 (the same command at commit 22a7f34, plot `doc/plots/ramp_error.png`). The residue common mode still falls from 595 mV at stage 1 to 522 mV at stage 7. At ss_cold, where the comparators' input pairs have the least overdrive, a development run before the last repairs gave 9.55 LSB, with stages 5 to 7 tripping far from their thresholds and residues reaching 1 Vref.

## Corners

In CI at commit 131917e (2026-12-21) the corrected ramp landed within 1.70 LSB at tt, 7.66 at ss_hot, 4.65 at ss_cold and 1.71 at ff_cold (4.53, 8.92, 7.30 and 4.52 LSB uncorrected). The consistency figures name stage 1 at the slow corners: it departs from its own coefficients by 5.0 LSB at ss_hot and 3.3 LSB at ss_cold, while stages 2 to 7 stay within 0.9 LSB. At ss_hot its fitted alpha3 is 0.053 (0.015 at tt), the worst error sits at the negative end of the ramp (7.66 LSB at -360 mV input, stage-1 residue -0.82 Vref), and errors of about 2.5 LSB sit next to stage 1's thresholds at plus and minus 105 mV. The back end's thresholds no longer limit the slow corners, although the residue common mode still falls to 534 to 547 mV at stage 7. We first took stage 1's large-signal residue beyond the cubic for the cause; the next section shows that two bench effects made most of it.


## Slow corners: two bench effects

Runs of `adc_ramp` at ss_hot, read conversion by conversion, showed that the worst errors at the slow corners were not the stage's static curve. The figures below come from `signoff sim signoff/crest_pipe.toml adc_ramp --corner ss_hot` on the trial circuit of `doc/notes/output-common-mode.md`, whose stage 1 starts and fits alike, and on commit f22710c (2026-12-21). `benches/ota_swing.sp` (`make swing`) puts the stage-1 OTA's compression at ss_hot at 3.9 mV of residue at 0.164 V per side, and an odd cubic through that curve leaves about 0.35 LSB (`doc/notes/output-common-mode.md`).

- **Start-up at the chunk's first conversion.** The first chunk began at the negative end of the ramp, where stage 1's residue is -0.82 Vref and its compression is steepest. In the trial run, against stage 1's own coefficients, its first conversions erred by 9.3, 5.2, 2.4, 2.2 and 1.2 LSB (referred to the input), then stayed within 0.6 LSB, while its output common mode moved by 14 mV. Four warm-up conversions leave that much of the start behind, and the ramp's 3.6 us budget has no room for more. Each chunk now starts at its end nearer mid-scale (the first chunk runs down from mid-scale), so the last of the start-up meets small residues.
- **The level held into the zero-input conversions.** Each level of the fit takes a conversion with the input at the ladder's idle code and the level on the sub-DAC, then one with the level on both paths. The ladder's level outputs have not quite returned to idle when the next zero-input conversion samples. Stage 1's cell held 0.206% of the last level at ss_hot and 0.044% at tt (stages 2 and 3 under 0.01%, since their sampling capacitors are two and four times smaller), and the levels alternate in sign, so the fit bent stage 1's small levels (a slope 7% steeper at plus and minus 1/16 than at 4/16 at ss_hot). The fit now reads the input each conversion actually sampled, where its sampling phase ends, and solves the first step with g times that input (`tools/pipeline.py`, `fit_stage`). In the run on commit f22710c at ss_hot stage 1 then fits g 1.9301, alpha1 0.9661 and alpha3 0.0445, against 1.9355, 0.9719 and 0.0529 read as zero. The engine cannot read what was sampled, so the level order or an idle conversion between levels must keep this out of its estimates (listed as `level_settling`).

With both changes the corrected ramp lands within 1.58 LSB at tt, 1.60 at ss_hot, 1.84 at ss_cold and 1.71 at ff_cold (4.53, 8.92, 7.30 and 4.52 LSB uncorrected), and every stage agrees with its own coefficients within 0.38 LSB referred to the input (CI run on commit a3d3d0b, 2026-12-21). The row `ramp` is met at every corner. The residue common mode still falls to 532 to 545 mV at stage 7.
