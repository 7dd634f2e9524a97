# CREST-PIPE

CREST-PIPE is a 9-bit, 40 MS/s pipelined ADC hard macro on IHP SG13G2 for a motor-control microcontroller,
with its start-up calibration engine. Seven 1.5-bit stages with thresholds at plus and minus Vref/4 feed a
2-bit flash, with no front-end sample-and-hold. The residue amplifiers are single-stage and low-gain, and
their gain error, capacitor mismatch and cubic nonlinearity are corrected digitally by modified
self-measurement: with the input at zero a resistor ladder drives each stage's sub-DAC path and then both of
its paths, from the last stage to the first, and the fitted alpha1, alpha3 and g of every stage enter
equation (4) of Moosazadeh and Yavari, "A Calibration Technique for Pipelined ADCs Using Self-Measurement and
Histogram-Based Test Methods" (section II). The datasheet is `doc/datasheet.md`.

```
VINP/VINN -> [stage1] -> [stage2] -> [stage3] x5 -> [flash2] -> F[2:0]
              boot sw     half scale    quarter scale   3 comparators
              MDAC, OTA   same cell     repeated cell
              2 comparators  |  every stage gives D[1:0]
VREFP/VREFN -> [ladder] -> threshold taps, VCALP/VCALN, shifted flash references
CLK -> [clkgen] -> P1 P1E P2 P2E LC1 LC2        IBIAS -> [bias] -> every OTA, VCMI
D1..D7, F -> [crest_cal: align, correct, start-up engine] -> DOUT[10:0]
             CAL_IN, CAL_DAC, CAL_FLASH, CAL_LEVEL, CAL_SHIFT back to the macro
```

The analog blocks are hand-written SPICE in `spice/`, one block a file. The engine is synthesisable
SystemVerilog in `rtl/`, and `model/` holds a real-number SystemVerilog model of the macro with its ports and
phase timing, which the engine's testbenches drive.

## Results

Figures are from the clean-clone run of `.ci/run` on commit a5ef2cd (2026-12-22) unless a run is named.
Every transistor figure is from schematics with estimated wire loads, except the own rows of the drawn stage 1,
which are from its extracted netlist. The verdict of `signoff run` is SIGNOFF OPEN for both configurations:
every row that fails is on `signoff/pending`, with its figure and reason.

| row | limit | figure | corners | source | state |
|---|---|---|---|---|---|
| sndr | 52 dB | 47.02 (tt), 44.10 (ss_hot), 44.68 (ss_cold), 48.38 (ff_cold) dB; uncalibrated 42.01, 37.06, 37.76, 43.27 dB | every corner | model | pending: missed |
| sfdr | 62 dB | 62.93 (tt), 52.90 (ss_hot), 57.59 (ss_cold), 62.87 (ff_cold) dB | every corner | model | pending: missed at ss_hot and ss_cold |
| sfdr_stretch | 70 dB | as sfdr | every corner | model | stretch, missed |
| g_agree | 0.3 % | 0.110 (tt), 0.303 (ss_hot), 0.154 (ss_cold), 0.085 (ff_cold) % | every corner | model against the stage-1 schematic | pending: missed at ss_hot |
| settle | 10 ns | 8.15 ns (ss_hot) as the settle bench reads it, see below | every corner | schematic | missed at ss_cold (full-scale input) |
| settle_50 (stretch) | 0.1 % | 0.067 % (ss_hot) | every corner | schematic | met |
| phase_margin | 60 deg | 100.5 deg (ff_cold) | every OTA at every corner | schematic | met |
| cmfb_startup | 1000 ns | 412 ns (ss_hot) | every OTA from each rail, every corner | schematic | met |
| boot_startup | 500 ns | 37.3 ns | every corner | schematic | met |
| comparator_offset | 15 mV sigma | 6.44 mV | tt, 30 fixed seeds | schematic | met |
| ramp_typical | 3 LSB | 1.58 LSB (4.53 LSB uncorrected) | tt | schematic | met |
| ramp | 3 LSB | 1.58 (tt), 1.60 (ss_hot), 1.84 (ss_cold), 1.71 (ff_cold) LSB | every corner | schematic | met |
| power | 10 mW | 2.97 mW | tt | schematic | met |
| engine_bench | 0 errors | 0 | twenty seeds, planted offsets and six more cases | logic around the model | met |
| engine_convergence | 16,384 conversions | 14,854 | | logic around the model | met |
| engine_alpha1 | 0.1 % | 4.10 % (stage 7; 0.30 % at stage 1) | | logic around the model | pending: out of reach after three attempts |
| engine_g | 0.1 % | 3.69 % (stage 7; 0.30 % at stage 1) | | logic around the model | pending: out of reach after three attempts |
| engine_alpha3 | 5 % | 177 % (stage 2; 91 % at stage 1) | | logic around the model | pending: out of reach after three attempts |
| engine_reset | 0 outputs | 0 unknown outputs | | logic, Icarus | met |
| engine_setup | 0 ns | 0.929 ns (slow), 2.091 ns (fast) | slow and fast, 5 % derate | routed engine | met |
| engine_hold | 0 ns | 0.222 ns (slow), 0.098 ns (fast) | slow and fast, 5 % derate | routed engine | met |
| engine_routed | 0 violations | 0 (router, KLayout DRC, antennas) | | routed engine | met |
| threshold_taps (own) | 1 mV | 0.030 mV (worst corner) | every corner | schematic | met |
| clock_edge (own) | 0.1 ns | 0.089 ns (ss_hot) | every corner | schematic | met |
| clock_gap (own) | 0.4 to 0.9 ns | 0.334 ns (ff_cold) to 0.851 ns (ss_cold) | every corner | schematic | pending: under 0.4 ns at ff_cold |
| clock_latch (own) | 0.05 ns | 0.062 ns (ss_hot) | every corner | schematic | pending: over at ss_hot and ss_cold |
| stage1_settle (own, `signoff/stage1.toml`) | 10 ns | 5.35 and 7.63 ns (tt), 13.48 and 7.98 (ss_hot), 12.70 and 6.73 (ss_cold), 3.18 and 6.85 (ff_cold), conversions 6 and 8 | every corner | extracted stage 1 | pending: missed at ss_hot and ss_cold |
| stage1_area (own, `signoff/stage1.toml`) | 30,000 um2 | 36,030 um2 | | layout | pending |

The schematic misses the settle limit at ss_cold for a full-scale input, because the residue approaches its
final value with a slow tail. The settle bench's 8.15 ns is read against the residue at the end of an amplify
phase stretched by one period, about one and a half periods after amplification starts, before that tail has
settled, and its input is 0.975 Vref, not the full scale. The bench passes in `signoff run`, so the row has no
line of its own on `signoff/pending`; the settling requirement, which the specification sets on the extracted
transistors, stands there as `stage1_settle`, missed.

The ramp at the slow corners was 7.66 LSB (ss_hot) and 4.65 LSB (ss_cold) in the CI run on commit 131917e.
Two bench effects made most of it: the first chunk started at the negative end of the ramp, where what the
warm-up left of the start cost most, and the fit read the ladder's idle code as a zero input while stage 1's
level source still held 0.2% of the level before. Each chunk now starts at mid-scale and the fit takes the
input that each conversion sampled (`doc/notes/ramp-miss.md`). Every stage then agrees with its own
coefficients within 0.38 LSB referred to the input at every corner.

Other figures of the transistor runs (tt unless named):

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
| flash's outer comparators along the ramp (F0 set, F2 set, of 128 conversions) | 128 and 0 at tt, ss_hot and ff_cold; 126 and 2 at ss_cold (CI on commit a5ef2cd) | `adc_ramp` |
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
commit dc65ca6 (2026-12-21), whose circuit and fit are those of the runs above.

Every capacitor of a stage samples the input, and only Cs takes the sub-DAC, with Cs equal to Cf plus a
part Cz that behaves as D = 0, so alpha1 stays at g/2 and g is 1.94 to 1.96 at tt instead of the first
cut's 1.83 (`doc/notes/ota-gain.md`). The ramp's causes and their repairs are in
`doc/notes/ramp-miss.md`; the residue common mode still falls along the pipeline (`doc/notes/residue-common-mode.md`).

## Model and engine

### Model against the transistor converter

The model bench takes every stage's parameters, every comparator's threshold, the noise and stage 1's
self-measured g from block simulations at its corner, then runs the engine's RTL against the model. At tt
it gives 47.02 dB calibrated SNDR; the whole transistor converter, through a -1 dBFS coherent sine at
19.06 MHz with coefficients fitted in the same run (`make sine`, 128 conversions, on the circuit of commit
dc65ca6, 2026-12-21), gives 47.27 dB (41.09 dB uncorrected). They agree within 0.25 dB. The transistor
sine's SFDR of 54.61 dB is not comparable with the model's 62.93 dB, because 128 points spread the spurs
over 64 bins against 2048 (`doc/notes/transistor-sine.md`).

| figure at tt | model (4096 points) | transistor converter (128 points) |
|---|---|---|
| SNDR calibrated | 47.02 dB | 47.27 dB |
| SNDR uncalibrated | 42.01 dB | 41.09 dB |
| SFDR calibrated | 62.93 dB | 54.61 dB |

The model's budget at tt (quantisation 0.49 mV rms, noise 0.27, distortion 0.05, thresholds 0.94,
calibration 0.12) puts the miss on the comparator thresholds, which grow along the pipeline as the residue
common mode falls: stage 7 trips at 0.48 Vref and the flash's outer comparators beyond 1.0 Vref, where they
never trip. With each corner's fitted g alone the model gives 53.4 to 54.2 dB (`sndr_quant_db`). At ss_hot
the engine's alpha3 of stage 1 (0.029 there) costs a further 1.9 dB. The datasheet lists the model's figures
at every corner.

### Engine

The engine calibrates in 14,854 conversions. In its testbench, twenty seeds and a case of planted offsets
stay within 0.38 dB of the SNDR that the true coefficients give, while the coefficients of the later stages
land up to 4.1% off their block values (`doc/notes/engine-accuracy.md`). `tests/test_engine_words.py` holds
the RTL's correction to `tools/pipeline.py` word for word on the ramp's decisions, and `adc_ramp` corrects its
ramp through the RTL once more and prints the words that differ (none).

`flow/run.sh` takes the engine through the kit's stock OpenROAD flow on sg13g2_stdcell at 40 MHz and times
the routed block at the slow and fast corners with a 5% derate: 20,740 cells, setup slack 0.929 ns (slow)
and 2.091 ns (fast), hold slack 0.222 and 0.098 ns, no router, DRC or antenna violation (CI on commit
a5ef2cd, 3,648 s of wall time and 5,603 CPU-s on two threads, against the ledger's 900 CPU-s; listed as
`engine_flow_time`). The flow's `make lvs` does not work as installed and is not used.


## Drawn stage 1

`layout/stage1.py` draws the stage-1 slice from the kit's PCells and standard cells (`doc/notes/stage1-layout.md`):
each side's Cs halves, Cz and Cf as 16 units in a point-symmetric block of one array with a ring of dummies,
the OTA input pair in ABBA order, the two halves mirrored, every port labelled on Metal3 in the top cell.
`signoff run signoff/stage1.toml` (run by CI after `make layout`) gives, in the CI run on commit a5ef2cd (2026-12-22):

| item | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS against `spice/stage1_drawn.spice` | match |
| area (own row `stage1_area`, 30,000 um2) | 36,030 um2, 208.7 by 172.6 um, pending |
| settle on the extracted stage 1 (own row `stage1_settle`, 10 ns) | 5.35 and 7.63 ns at tt, 13.48 and 7.98 at ss_hot, 12.70 and 6.73 at ss_cold, 3.18 and 6.85 at ff_cold (conversions 6 and 8), pending |
| planted fault: VREFP and VREFN labels swapped | caught by LVS |

The extracted stage 1 meets the settle limit at tt and ff_cold and misses it at the slow corners in
conversion 6, where the residue creeps in with a slow tail. The schematic already has that tail, and the
wiring makes it larger, most of all the wiring of the sub-DAC side (`doc/notes/stage1-layout.md`). The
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
ramp, in the ramp's two chunks after twelve warm-up conversions each, corrected with the coefficients fitted
in the same run (`doc/notes/transistor-sine.md`). It is a recorded run and not a row: the specification judges
SNDR and SFDR on the model with 4096 points. At tt on 2026-12-21, on the circuit of commit dc65ca6:

| figure | corrected | uncorrected |
|---|---|---|
| SNDR | 47.27 dB | 41.09 dB |
| SFDR | 54.61 dB (bin 57) | 44.50 dB (bin 55, 3rd harmonic) |
| signal level | -0.820 dBFS | |
| CPU | 5,963 s (515 s fit, 5,448 s chunks) | |

The flash's outer comparators never trip, because their input common mode lies too far below the reference
taps, and stage 7 trips at about twice its design threshold. The model's flash thresholds, searched where
the converter's comparators sit, lie beyond 1.0 Vref at tt as well, so its outer flash comparators never trip
either. `doc/plots/transistor_sine_spectrum.png` is its
spectrum.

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

| bench | CPU | simulated |
|---|---|---|
| adc_ramp | 4,143, 3,999, 4,382 and 4,272 s at tt, ss_hot, ss_cold and ff_cold (at tt 463 s for the fit and 3,680 s for the two chunks) | 0.57 us of three stage cells and 3.56 us of the converter a corner |
| model | 922, 908, 980 and 954 s of block simulations at tt, ss_hot, ss_cold and ff_cold, and about 15 to 20 s more for the engine and the model in Icarus | 2.26 us of decks a corner |
| engine | 318 s (twenty seeds and seven more cases, two at a time) | |
| engine_reset | a few seconds | |
| engine_flow | 5,603 s on two threads, 3,648 s of wall time | |
| the two planted faults (`settle` at four corners, the engine bench) | 196 s of wall time for both | |
| clock_gap | about 2 minutes (the whole converter for three periods) | |
| settle, settle_50 | about 3 minutes each a corner | |
| cmp_offset | about 40 s a sample, 30 samples at tt | |
| ladder_check, cmfb_start, ota_loop, boot_start | a minute or less each a corner | |
| `signoff/stage1.toml`: settle on the extracted stage 1 at four corners, DRC, LVS, extraction | 673 s of wall time for its rows, DRC 38 s, LVS 10 s, extraction 9 s | |

The CPU figures are those that the benches print in the CI run on commit a5ef2cd (2026-12-22); the short
benches' are from their earlier runs, since signoff prints no CPU time of its own.

`.ci/run` on a clean clone of commit a5ef2cd (2026-12-22, empty HOME, a copy of `shared` beside it, nothing
else running) passed in 5,008 s (83.5 minutes): 216 unit tests passed, the lock passed,
`signoff/crest_pipe.toml` was SIGNOFF OPEN with 16 of 24 items passed in 4,803 s and both planted faults caught
(196 s), and `signoff/stage1.toml` SIGNOFF OPEN, with every failure on `signoff/pending`. In that run the
benches started in the order of the specification's rows, whatever their order in `signoff/blocks.toml`: the
model bench first, `adc_ramp` 19 minutes in and the engine's flow a few seconds after it. The ramp's chunks
ended about 69 minutes in, and the flow, slowed by the chunks beside it, ended last, about 80 minutes in (`doc/notes/ci-bench-order.md`, `doc/notes/engine-flow.md`).

`.ci/run` on a clean clone of commit 5977f33 (2026-12-22, the same benches and figures, with only a dead
entry point of `tools/model_blocks.py` and documents changed since a5ef2cd) passed too, but in 6,083 s
(101.4 minutes), over the 90-minute aim: every bench used 12 to 24% more CPU than in the run before
(`adc_ramp` 4,706 against 4,143 CPU-s at tt, the model bench 1,017 against 922 s of block simulations at tt,
the engine's flow 6,949 against 5,603 CPU-s and 4,469 s of wall time), and the flow ended last. It is listed
as `ci_time`.

The run on commit a3d3d0b (2026-12-21, before the model, the engine and its flow)
passed in 4,028 s (67.1 minutes). CI on the first engine commits (2026-12-21) exited 2 after 5,349 s. Only
the end of its output was kept: `signoff/stage1.toml`, run beside the converter at a lower priority, was OPEN
with its settle runs starved until they timed out, and the converter's configuration failed. Two faults of
that tree would each fail it: the planted logic fault's patch no longer applied to the estimator, and the
pending list still held the engine's rows, which then passed, as not built. Both are repaired, and the drawn
stage 1 now runs at the same priority as the converter.

## Running it

The whole transistor converter through its 128-step ramp at the typical corner, with its fitted
coefficients, error and power:

    make ramp

The model with the engine at one corner, from block simulations of the stage cells at that corner:

    make model CORNER=ss_hot

Everything that CI runs (unit tests of the measurement code, the engine's arithmetic and the device budget,
`signoff run` on every configuration, and the pending list):

    make test

`make help` lists the other targets. `make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner,
`make engine` the engine's testbench, its reset test and its flow, `make flow` the flow alone into
`build/flow`, `make ron` the switches' on-resistance and stress, `make cm` the residue common mode of stages
1 to 4, `make swing` the stage-1 amplifier's linearity at four corners, `make crossings` each block's
shortest bench at the crossings of the ranges, `make mismatch` the ramp at tt with one fixed mismatch draw
(`SEED`, 11 by default), `make sine` the whole converter through a -1 dBFS coherent sine, `make power` each
block's power at tt and `make picture` the drawn stage 1 as a PNG. `python3 tools/plots.py KIND RUN_FOLDER`
redraws the plots from a run folder (`ramp` and `sine` from `adc_ramp`, `model` from the model bench,
`engine` from the engine bench).

## Tools

The project needs ngspice, Python 3 with NumPy and pytest (and matplotlib for the plots), Icarus Verilog
(the engine's testbenches and the model), Verilator (lint), Yosys with its slang front end, OpenROAD and
OpenROAD-flow-scripts under `FLOW_HOME` (the engine's flow), KLayout (the drawn stage 1 and the engine's DRC),
Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT` with its standard cells, and `signoff`, the project's
sign-off command (`signoff help`). `signoff run` judges every row of `signoff/crest_pipe.limits.toml` at the
corners it names. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on `signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: `stage1`, `stage2`, `stage3`, `flash2`, `ladder`, `bias`, `clkgen` (the leaf cells), their parts `ota`, `mdac`, `bootsw`, `cmp`, `decode`, the top `crest_adc`, and `stage1_drawn`, the netlist that the drawn stage 1 is compared with |
| `rtl/` | the engine: `crest_cal` (top, decision capture and alignment), `crest_sequencer`, `crest_estimator`, `crest_correct`, `crest_lines` |
| `model/` | the real-number model: `crest_stage`, `crest_flash`, `crest_ladder`, the top `crest_adc_model`, and `crest_params` (parameters and seeded draws) |
| `tb/` | the engine's testbench around the model, its reset test and the correction testbench |
| `flow/` | the engine's OpenROAD flow: `run.sh`, its configuration, constraint and timing script |
| `layout/` | `stage1.py`, the klayout.db script that draws stage 1 (`make layout` writes `build/stage1.gds`), and `picture.py` |
| `benches/` | ngspice decks, one per bench of the configuration (`adc_ramp` fills `adc_fit.sp` and `adc_ramp.sp`, the model bench the `model_*.sp` templates), and the recorded runs `switch_ron.sp`, `residue_cm.sp` and `power_blocks.sp` |
| `tools/` | the self-measurement fit, the correction and its fixed-point twin of the engine, the output word, the spectrum, the device counter, the ramp bench and its sine, the model bench and its block simulations, the engine benches, the flow's figures and the plots |
| `tests/` | tests of `tools/`, the engine's words and the device budget (`tests/cases/` own inputs, `tests/faults/` planted bugs) |
| `signoff/` | `crest_pipe.toml` (the rows, on `blocks.toml`, the leaf cells and their benches), `stage1.toml` (the drawn stage 1), `crossings.toml` (corners of `make crossings`, no rows), the copy of the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, plots |
