# CREST-PIPE

CREST-PIPE is a 9-bit, 40 MS/s pipelined ADC hard macro on IHP SG13G2 for a motor-control microcontroller.
Seven 1.5-bit stages with thresholds at plus and minus Vref/4 feed a 2-bit flash, with no front-end
sample-and-hold. The residue amplifiers are single-stage and low-gain, and their gain error, capacitor
mismatch and cubic nonlinearity are corrected digitally by modified self-measurement: with the input at
zero a resistor ladder drives each stage's sub-DAC path and then both of its paths, from the last stage
to the first, and the fitted alpha1, alpha3 and g of every stage enter equation (4) of Moosazadeh and
Yavari, "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test
Methods" (section II).

```
VINP/VINN -> [stage1] -> [stage2] -> [stage3] x5 -> [flash2] -> F[2:0]
              boot sw     half scale    quarter scale   3 comparators
              MDAC, OTA   same cell     repeated cell
              2 comparators  |  every stage gives D[1:0]
VREFP/VREFN -> [ladder] -> threshold taps, VCALP/VCALN, shifted flash references
CLK -> [clkgen] -> P1 P1E P2 P2E LC1 LC2        IBIAS -> [bias] -> every OTA, VCMI
CAL_IN, CAL_DAC, CAL_FLASH, CAL_LEVEL, CAL_SHIFT (from the engine) -> each stage's input and sub-DAC selects, the ladder's codes
```

## Results

Figures from the clean-clone run of `.ci/run` on commit a3d3d0b (2026-12-21), whose circuit is the present
one, unless a local run is named; CI's wall time is recorded under CPU time below. Every figure is
from transistor-level schematics with estimated wire loads. Stage 1 is drawn (below), but the converter's
benches do not simulate its extracted netlist yet, and no row is judged on the model, which is not built. The verdict of `signoff run` is SIGNOFF OPEN: every row that
fails is on `signoff/pending`.

| row | limit | figure | corners | source, run | state |
|---|---|---|---|---|---|
| ramp_typical | 3 LSB | 1.58 LSB (4.53 LSB uncorrected) | tt | schematic, `adc_ramp` | met |
| ramp | 3 LSB | 1.58 (tt), 1.60 (ss_hot), 1.84 (ss_cold), 1.71 (ff_cold) LSB | every corner | schematic, `adc_ramp` | met |
| power | 10 mW | 2.97 mW | tt | schematic, `adc_ramp` | met |
| settle | 10 ns | 8.15 ns (ss_hot) | every corner | schematic, `settle` | met |
| settle_50 (stretch) | 0.1 % | 0.067 % (ss_hot) | every corner | schematic, `settle_50` | met |
| phase_margin | 60 deg | 100.5 deg (ff_cold) | every OTA at every corner | schematic, `ota_loop` | met |
| cmfb_startup | 1000 ns | 412 ns (ss_hot) | every OTA from each rail, every corner | schematic, `cmfb_start` | met |
| boot_startup | 500 ns | 37.3 ns | every corner | schematic, `boot_start` | met |
| comparator_offset | 15 mV sigma | 6.44 mV | tt, 30 fixed seeds | schematic, `cmp_offset` | met |
| threshold_taps (own) | 1 mV | 0.030 mV (worst corner) | every corner | schematic, `ladder_check` | met |
| clock_edge (own) | 0.1 ns | 0.089 ns (ss_hot) | every corner | schematic, `clock_gap` | met |
| clock_gap (own) | 0.4 to 0.9 ns | 0.334 ns (ff_cold) to 0.851 ns (ss_cold) | every corner | schematic, `clock_gap` | pending: under 0.4 ns at ff_cold |
| clock_latch (own) | 0.05 ns | 0.062 ns (ss_hot) | every corner | schematic, `clock_gap` | pending: over at ss_hot and ss_cold |
| sndr, sfdr, g_agree | 52 dB, 62 dB, 0.3 % | not built | | model | pending |
| engine_* | | not built | | logic | pending |

The ramp at the slow corners was 7.66 LSB (ss_hot) and 4.65 LSB (ss_cold) in the CI run on commit 131917e.
Two bench effects made most of it: the first chunk started at the negative end of the ramp, where what the
warm-up left of the start cost most, and the fit read the ladder's idle code as a zero input while stage 1's
level source still held 0.2% of the level before. Each chunk now starts at mid-scale and the fit takes the
input that each conversion sampled (`doc/notes/ramp-miss.md`). Every stage then agrees with its own
coefficients within 0.38 LSB referred to the input at every corner.

Other figures of the same runs (tt unless named):

| figure | value | run |
|---|---|---|
| stage1 g, alpha1, alpha3 by self-measurement | 1.9588, 0.9792, 0.0132 | `adc_ramp` |
| stage2 g, alpha1, alpha3 | 1.9547, 0.9772, 0.0123 | `adc_ramp` |
| stage3 cell g, alpha1 (used for stages 3 to 7) | 1.9372, 0.9682 | `adc_ramp` |
| g of the three cells at ss_hot, ss_cold, ff_cold | 1.871 to 1.930, 1.904 to 1.923, 1.950 to 1.965 | `adc_ramp` |
| stage1 alpha3 at ss_hot, ss_cold, ff_cold | 0.0445, 0.0103, 0.0085 | `adc_ramp` |
| largest residue of the fit | 0.891 Vref | `adc_ramp` |
| each stage against its own coefficients, referred to the input | 0.21 LSB (stage 1) to 0.02 LSB (stage 7); 0.38 LSB at ss_hot | `adc_ramp` |
| residue common mode, stages 1 to 7 | 596, 592, 587, 579, 569, 558, 532 mV | `adc_ramp` |
| VREFP - VREFN, ramp against fits | 0.08 mV | `adc_ramp` |
| threshold taps at the decisions after calibration ends | 0.14 mV (read among the warm-up's start-up transients) | `adc_ramp` |
| power at ss_hot, ss_cold, ff_cold | 2.55, 2.55, 3.42 mW | `adc_ramp` |
| OTA DC gain | 24.7 dB (ss_hot) to 27.6 dB (ff_cold), 26.7 dB at tt | `ota_loop` |
| stage-1 gm | 2.73 mS at ss_hot, 3.22 mS at tt | `ota_loop` |
| stage-1 OTA compression at 0.164 V per side of residue | 0.65 mV at tt, 3.89 mV at ss_hot | `make swing` |
| bootstrapped switch on-resistance at ss_cold, 0.35 to 0.85 V | 0.98% spread at 24u, 1.4% at 2u | `make ron` |
| largest voltage across two terminals of a bootstrap device | 1.41 V at ff_cold | `make ron` |
| crest_adc | 1,930 MOS | `tests/test_device_count.py` |

The ramp error along the input is `doc/plots/ramp_error.png`, and stage 1 under self-measurement
`doc/plots/self_measurement_stage1.png`, both drawn by `tools/plots.py` from an `adc_ramp` run at tt on
commit 22a7f34, before the fit took the sampled input; they have not been redrawn from the runs above.

Every capacitor of a stage samples the input, and only Cs takes the sub-DAC, with Cs equal to Cf plus a
part Cz that behaves as D = 0, so alpha1 stays at g/2 and g is 1.94 to 1.96 at tt instead of the first
cut's 1.83 (`doc/notes/ota-gain.md`). The ramp's causes and their repairs are in
`doc/notes/ramp-miss.md`; the residue common mode still falls along the pipeline (`doc/notes/residue-common-mode.md`).

## Drawn stage 1

`layout/stage1.py` draws the stage-1 slice from the kit's PCells and standard cells (`doc/notes/stage1-layout.md`):
each side's Cs halves, Cz and Cf as 16 units in a point-symmetric block of one array with a ring of dummies,
the OTA input pair in ABBA order, the two halves mirrored, every port labelled on Metal3 in the top cell.
`signoff run signoff/stage1.toml` (run by CI after `make layout`) gives, in the CI run on commit a3d3d0b (2026-12-21):

| item | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS against `spice/stage1_drawn.spice` | match |
| area (own row `stage1_area`, 30,000 um2) | 36,030 um2, 208.7 by 172.6 um, pending |
| settle on the extracted stage 1 (own row `stage1_settle`, 10 ns) | 5.35 and 7.63 ns at tt, 13.48 and 7.98 at ss_hot, 12.70 and 6.73 at ss_cold, 3.18 and 6.85 at ff_cold (conversions 6 and 8), pending |
| planted fault: VREFP and VREFN labels swapped | caught by LVS |

The extracted stage 1 meets the settle limit at tt and ff_cold and misses it at the slow corners in
conversion 6, where the residue creeps in with a slow tail that the wiring of the sub-DAC side doubles. The
top plates now carry about 30 fF of wiring besides their plate edge (77 fF before), and the differential part
of the input switch's coupling onto the Cf bottom plate is taken back in the trunks. The converter's benches
in `signoff/crest_pipe.toml` therefore still simulate the stage-1 schematic with its estimated wire loads, and
the rows settle and comparator_offset are not yet judged on the extracted stage 1.

## Mismatch run

`make mismatch` runs `adc_ramp` at tt with one fixed draw of the kit's MOS and MIM mismatch (`SEED`, 11 by
default). Each stage is then fitted in the whole converter itself, one run a stage with the input at zero and
that stage's input and sub-DAC on the ladder, because a separate deck of stage cells would draw other
devices. Every fit run and ramp run holds the same circuit in the same order, so they draw alike, and the
bench checks it: each run prints the draw of one device in stage 7 and the bench stops if any differs (a check
by hand on two such decks gave the same draws for devices in stages 1 and 7 and the bias block).

The first three attempts, all at seed 11 on 2026-12-21, stopped in the run that fits stage 2, at 7.97 ns,
with "timestep too small" in a diode of an isolated p-well of a stage-1 bootstrap. Every stop was in the well
of a bootstrap that idles in that run, while its well decayed to VSS under steps of 0.4 ns; the same decks
without a draw run through.

| commit | change | where it stopped |
|---|---|---|
| 1415f6c | first run | stage 2's fit, input bootstrap's well, `xs1.x1.xm.xbip.xiso` |
| 22a7f34 | stage 1 restructured for LVS (same devices) | the same |
| 080af49 | 100 Newton iterations a time point (`itl4`), taken out again | stage 2's fit, level bootstrap's well, `xs1.x1.xm.xwcn` |
| 78247eb, not kept | 1 Tohm from every node to ground (`rshunt`) | stage 1's fit, at 7.94 ns, `xs1.x1.xm.xwip` |
| 8ea83b1 | steps of at most 0.1 ns in the mismatch runs (`MISMATCH_MAX_STEP`) | see below |

With the shorter steps `make mismatch` ran through (commit 8ea83b1, seed 11, 2026-12-21; its fits and chunks
are those of that commit, before the fit took the sampled input and the chunks started at mid-scale):

| figure | value |
|---|---|
| corrected ramp, worst | 3.96 LSB (at -94 mV) |
| mean of the corrected error (converter offset, not corrected by design) | -2.14 LSB |
| corrected ramp about its mean | within 1.91 LSB |
| uncorrected ramp, worst | 7.51 LSB |
| each stage against its own coefficients, referred to the input | 0.46 LSB (stage 1) to 0.01 LSB (stage 7) |
| stage 1 g, alpha1, alpha3 | 1.9456, 0.9754, -0.0023 |
| stages 2 to 7 g | 1.9401, 1.9408, 1.9367, 1.9399, 1.9385, 1.9455 |
| draw of the probe device in every run | 1.600 mV in all nine runs |
| CPU | 7,147 s for the seven fit runs, 5,799 s for the two chunks |

The calibration takes out the draw's gain and capacitor errors: every stage agrees with its own fitted
coefficients within half an LSB. What is left above 3 LSB is the draw's converter offset, which the stage
offsets c1 and c2 describe but the correction leaves in, as the architecture intends.

## Sine through the transistor converter

`make sine` runs `adc_ramp` with a -1 dBFS coherent sine at bin 61 of 128 (19.0625 MHz) in place of the
ramp, in the ramp's two chunks, corrected with the coefficients fitted in the same run
(`doc/notes/transistor-sine.md`). It is a recorded run and not a row: the specification judges SNDR and SFDR
on the model with 4096 points. At tt on 2026-12-21:

| figure | corrected | uncorrected |
|---|---|---|
| SNDR | 44.57 dB | 40.58 dB |
| SFDR | 53.59 dB (bin 45) | 44.65 dB (bin 55, 3rd harmonic) |
| signal level | -0.826 dBFS | |
| CPU | 5,238 s (574 s fit, 4,664 s chunks), 49 minutes of wall time | |

Two effects cost most of it. The residue common modes are still settling when each chunk records its first
sample, so the first eight samples of each chunk err by up to 4 LSB. The flash's outer comparators never trip,
because their input common mode (531 mV) lies too far below the reference taps, so 42 of the 128 samples are
one flash bin off. Without both, the rms error against the best sine would give about 50.9 dB.

## Crossings of the ranges

Each block's shortest bench was run once outside CI where the specification's ranges cross, with
`make crossings` (corners in `signoff/crossings.toml`, which holds no rows). The runs of 2026-12-21 were on
commit d5c6c6d, and `ladder_check` again on 1415f6c, the commit that brought the present ladder. Every
figure is inside the limit of its row or block.

| bench, figure (limit) | ss, 1.32 V, -40 C | ff, 1.08 V, 105 C | ss, 1.08 V, 105 C, best-case R and C | ff, 1.32 V, -40 C, worst-case R and C |
|---|---|---|---|---|
| settle, t_settle_ns (10) | 7.17 | 7.17 | 7.79 | 6.92 |
| ota_loop, pm_deg (60) | 100.3 | 102.8 | 103.2 | 100.2 |
| ota_loop, gain_db and stage-1 gm_ms | 27.3, 3.69 | 25.3, 2.81 | 25.1, 2.64 | 27.4, 3.86 |
| cmfb_start, settle_ns (1000) | 312 | 337 | 337 | 312 |
| boot_start, settle_ns (500) | 37.3 | 37.3 | 37.3 | 37.3 |
| cmp_offset, t_decide_ns at 1 mV (0.5) | 0.26 | 0.22 | 0.39 | 0.15 |
| ladder_check, tap_step_mv (1) | 0.029 | 0.028 | 0.027 | 0.032 |
| ladder_check, level unsettled % (0.05) | 0.007 | 0.003 | 0.006 | 0.005 |

`cmp_offset` ran without mismatch there, so it shows the comparator deciding in time and not its
offset. The whole converter was not run at these crossings.

## CPU time

| bench | CPU per corner | note |
|---|---|---|
| adc_ramp | 532 s for the fit (0.57 us of three stage cells and their load) and 4,680 s for the ramp (two chunks, 3.56 us of the converter) at tt; 5,212, 5,024, 5,496 and 5,453 CPU-seconds in all at tt, ss_hot, ss_cold and ff_cold | CI run on commit a3d3d0b, 2026-12-21 |
| clock_gap | about 2 CPU-minutes (the whole converter for three periods) | `signoff sim ... clock_gap` |
| settle on the extracted stage 1 (`signoff/stage1.toml`) | about 100 s a corner, with DRC 19 s, LVS 5 s and extraction 5 s | `signoff run signoff/stage1.toml`, 414 s of wall time for its rows |
| settle, settle_50 | about 3 CPU-minutes | one stage-1/stage-2 transient each |
| cmp_offset | about 40 s a sample, 30 samples at tt | |
| ladder_check | about 60 s | |
| cmfb_start | about 40 s | |
| ota_loop, boot_start | a few seconds | |

`.ci/run` on a clean clone of commit a3d3d0b (2026-12-21, empty HOME, a copy of `shared` beside it, nothing
else running apart from a one-minute source check) passed in 4,028 s (67.1 minutes), over the 60-minute aim: 53 unit tests passed, the lock
passed, `signoff/crest_pipe.toml` was SIGNOFF OPEN with 10 of 24 items passed (3,714 s of rows and 305 s for
the planted fault) and `signoff/stage1.toml`, run beside it at a lower priority, SIGNOFF OPEN (1,708 s of
rows), with every failure on `signoff/pending`. `adc_ramp` is now the first bench of `signoff/blocks.toml`,
so its four runs start first, but their fits share the cores with every other bench: 20 minutes into the
run the chunks at tt had just begun, and the eight chunks then filled the cores for about 40 minutes. The
run on commit 131917e took 70.7 minutes and the one on de94545 68 minutes. `doc/notes/whole-converter-cpu.md` has the device and step choices behind these figures.

## Running it

The whole transistor converter through its 128-step ramp at the typical corner, with its fitted
coefficients, error and power:

    make ramp

Everything that CI runs (unit tests of the measurement code and of the device budget, `signoff run` on
every configuration, and the pending list):

    make test

`make help` lists the other targets. `make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner,
`make ron` the switches' on-resistance and stress, `make cm` the residue common mode of stages 1 to 4,
`make crossings` each block's shortest bench at the crossings of the ranges, and `make mismatch` the ramp
at tt with one fixed mismatch draw (`SEED`, 11 by default), every stage fitted in the converter itself.
`make sine` runs the whole converter through a -1 dBFS coherent sine at tt (`CORNER` sets another) and
writes its record to `sine_result.txt` in its run folder.
`python3 tools/plots.py RUN_FOLDER` redraws the plots from an `adc_ramp` run folder.

## Tools

The project needs ngspice, Python 3 with NumPy and pytest (and matplotlib for the plots), the IHP SG13G2
kit under `PDK_ROOT`, its standard cells, and `signoff`, the project's sign-off command (`signoff help`). `signoff run` judges
every row of `signoff/crest_pipe.limits.toml` at the corners it names. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: `stage1`, `stage2`, `stage3`, `flash2`, `ladder`, `bias`, `clkgen` (the leaf cells), their parts `ota`, `mdac`, `bootsw`, `cmp`, `decode`, the top `crest_adc`, and `stage1_drawn`, the netlist that the drawn stage 1 is compared with |
| `layout/` | `stage1.py`, the klayout.db script that draws stage 1 (`make layout` writes `build/stage1.gds`) |
| `benches/` | ngspice decks, one per bench of the configuration (`adc_ramp` fills `adc_fit.sp` and `adc_ramp.sp`), and the recorded runs `switch_ron.sp` and `residue_cm.sp` |
| `tools/` | the self-measurement fit, the correction, the output word, the stage consistency figure, the spectrum, the device counter, the ramp bench and its sine, and the plots |
| `tests/` | tests of `tools/` and the device budget (`tests/faults/` planted bugs) |
| `signoff/` | `crest_pipe.toml` (the rows, on `blocks.toml`, the leaf cells and their benches), `stage1.toml` (the drawn stage 1), `crossings.toml` (corners of `make crossings`, no rows), the copy of the locked limits, the pending list |
| `doc/` | design review, design notes |
