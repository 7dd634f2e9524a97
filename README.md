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
CAL_* -> [calctl] -> input, zero and sub-DAC selection of each stage
```

## Results

Figures from `signoff run signoff/crest_pipe.toml` on these sources (local run of 2026-12-20, report in
`build/signoff/crest_pipe/report.json`), except the ramp rows, which come from `make ramp` at tt (local run
of 2026-12-20 in `build/signoff/ramp.sim.adc_ramp/`). Every figure is from transistor-level schematics
with estimated wire loads; nothing is drawn or extracted yet, and no row is judged on the model, which is not
built. The verdict of `signoff run` is SIGNOFF OPEN: every row that fails is on `signoff/pending`.

| row | limit | figure (worst corner) | corners | source, run | state |
|---|---|---|---|---|---|
| settle | 10 ns | 8.42 ns (ss_hot) | tt 7.20, ss_hot 8.42, ss_cold 7.33, ff_cold 6.37 | schematic, `settle` | met |
| settle_50 (stretch) | 0.1 % | 0.069 % (ss_hot) | tt 0.0042, ss_cold 0.021, ff_cold 0.0071 | schematic, `settle_50` | met |
| phase_margin | 60 deg | 100.5 deg (ff_cold) | every OTA at every corner | schematic, `ota_loop` | met |
| cmfb_startup | 1000 ns | 437 ns (ss_hot) | every OTA from each rail | schematic, `cmfb_start` | met |
| boot_startup | 500 ns | 37.3 ns | the same at every corner | schematic, `boot_start` | met |
| comparator_offset | 15 mV sigma | 6.44 mV | tt, 30 fixed seeds | schematic, `cmp_offset` | met |
| threshold_taps (own) | 1 mV | 12.9 mV (ss_hot) | tt 6.2, ss_cold 12.3, ff_cold 2.9 | schematic, `ladder_check` | pending |
| ramp_typical | 3 LSB | 5.42 LSB | tt | schematic, `make ramp` | missed; pending, and outside CI (CPU) |
| ramp | 3 LSB | not run | | | pending (CPU) |
| power | 10 mW | 3.25 mW | tt | schematic, `make ramp` | met in `make ramp`, pending in CI (CPU) |
| sndr, sfdr, g_agree | 52 dB, 62 dB, 0.3 % | not built | | model | pending |
| engine_* | | not built | | logic | pending |

Other figures of the same runs:

| figure | value | run |
|---|---|---|
| OTA DC gain | 24.7 dB (ss_hot) to 27.6 dB (ff_cold), 26.7 dB at tt | `ota_loop` |
| stage-1 gm | 2.73 mS at ss_hot, 3.22 mS at tt | `ota_loop` |
| stage-1 g, alpha1, alpha3 by self-measurement | 1.8292, 0.9705, 0.0046 | `make ramp`, tt |
| stage-2 g, alpha1, alpha3 | 1.8307, 0.9695, 0.0049 | `make ramp`, tt |
| stage-3 cell g, alpha1 | 1.8202, 0.9638 (used for stages 3 to 7) | `make ramp`, tt |
| ramp error with ideal coefficients (g = 2, alpha1 = 1) | 29.1 LSB | `make ramp`, tt |
| ladder current | 0.55 to 0.68 mA | `ladder_check` |
| comparator decision at 1 mV overdrive | 0.394 ns at ss_hot, 0.504 ns at ss_cold | plain ngspice runs of `benches/cmp_offset.sp` at those corners |
| bootstrapped switch on-resistance at ss_cold, 0.35 to 0.85 V | 56 to 63 ohm at 24u (12.5% spread), 134 to 150 ohm at 10u | plain ngspice run of `benches/switch_ron.sp` (`make ron`) |
| largest voltage across two terminals of a bootstrap device | 1.38 V for tens of picoseconds at ff_cold | the same run |

`adc_ramp` also prints `tap_step_mv`, but it drops CAL_EN during the warm-up after its start from zero, so
that figure holds start-up transients and is not used; `ladder_check` gives the row.

The OTA gain is below the plan's 31 to 37 dB, so g is near 1.83 rather than 2. The correction divides by
the measured g, but the back end's step at the input is then about 1.9 LSB rather than 1
(`doc/notes/ota-gain.md`).

The whole transistor converter converts the ramp, and the correction with its self-measured coefficients
takes the worst error from 29.1 LSB to 5.42 LSB, against the 3 LSB of the row. The error is a sawtooth
of about 2.9 LSB rms that no choice of coefficients removes, so its cause lies in the converter's decisions
rather than in the fit; it is not found yet (`doc/notes/ramp-miss.md`, plot `doc/plots/ramp_error.png`).

## CPU time

| bench | CPU per corner | note |
|---|---|---|
| settle, settle_50 | about 3 CPU-minutes at tt (plain run) | one stage-1/stage-2 transient each |
| ota_loop | a few seconds | AC |
| cmfb_start | about 40 s | |
| boot_start | about 6 s | |
| cmp_offset | about 40 s a sample, 30 samples at tt | |
| ladder_check | about 60 s | |
| adc_ramp (outside CI) | about 4.4 CPU-hours at tt: 3,048 s for the three fits, 12,912 s for the eight chunks, about 65 minutes of wall time on the shared machine | three stage fits and eight 16-conversion chunks, run in parallel |

`.ci/run` on a clean clone took 1,249 s of wall time on commit 4dbc3a9 (727 s for the rows, 519 s for the planted fault) and 1,125 s on commit e83a18a (698 s and 425 s), both on 2026-12-20, and prints its own wall time on its last line. The local `signoff run` of the same day took about 34 minutes with other runs sharing the machine. A 100 ns run of the whole converter took 242 CPU-seconds at tt, 2.4 CPU-seconds per
simulated nanosecond, so the ramp costs about 2.3 CPU-hours a corner against the plan's 25 CPU-minutes,
and it runs outside CI (`doc/notes/whole-converter-cpu.md`).

## Running it

The whole transistor converter through its 128-step ramp at the typical corner, with its fitted
coefficients, error and power:

    make ramp

Everything that CI runs (unit tests of the measurement code, `signoff run` on every configuration,
and the pending list):

    make test

`make help` lists the other targets. `make sim BENCH=settle CORNER=ss_cold` runs one bench at one corner.

## Tools

The project needs ngspice, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `PDK_ROOT`, its
standard cells, and `signoff`, the project's sign-off command (`signoff help`). `signoff run` judges
every row of `signoff/crest_pipe.limits.toml` at the corners it names. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one block a file: `stage1`, `stage2`, `stage3`, `flash2`, `ladder`, `bias`, `clkgen` (the leaf cells), their parts `ota`, `mdac`, `bootsw`, `cmp`, `decode`, and the top `crest_adc` with `calctl` |
| `benches/` | ngspice decks, one per bench of the configuration |
| `tools/` | the self-measurement fit, the correction, the output word and the ramp bench |
| `tests/` | tests of `tools/` (`tests/cases/` own inputs, `tests/faults/` planted bugs) |
| `signoff/` | the configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, design notes |
