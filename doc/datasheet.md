# CREST-PIPE datasheet

CREST-PIPE is a 9-bit, 40 MS/s pipelined ADC hard macro on IHP SG13G2 with its start-up calibration engine.
The input is sampled directly by stage 1 (no sample-and-hold), seven 1.5-bit stages resolve it against
thresholds at plus and minus Vref/4, and a 2-bit flash takes the last residue. Each stage is a flip-around
MDAC with bottom-plate sampling on cap_cmim, a single-stage low-gain residue amplifier with switched-capacitor
CMFB, two StrongARM comparators and the decode that drives its sub-DAC. Every capacitor of a stage samples
the input, and only Cs (Cf plus a part Cz that behaves as D = 0) takes the sub-DAC, so the sub-DAC step stays
at half the stage gain.

The engine (`rtl/crest_cal.sv`, synthesisable SystemVerilog) aligns the raw decisions, corrects every stage
linearly and stages 1 and 2 with the inverse cubic, and emits an 11-bit word. At start-up it measures alpha1,
g and (for stages 1 and 2) alpha3 of every stage by modified self-measurement, from stage 7 to stage 1, with
the macro's resistor ladder as the source of its levels. The analog blocks are transistor-level schematics
with estimated wire loads; stage 1 is also drawn, and its extracted netlist is judged on its own (see Drawn
stage 1 below).

## Operating conditions

| condition | range | corners judged |
|---|---|---|
| supply VDD = VDDD | 1.08 to 1.32 V | tt 1.2 V, ss 1.08 V, ff 1.32 V |
| temperature | -40 to 105 C | tt 27 C, ss_hot 105 C, ss_cold -40 C, ff_cold -40 C |
| resistors and capacitors | typical, worst and best case | typical at tt, worst case at ss, best case at ff |
| sample rate | 40 MS/s (settle_50 judges 50 MS/s timing) | |

## Macro pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | amplifiers, comparators, switches |
| VDDD | supply | equal to VDD | clock generator and decode |
| VSS | ground | 0 V | one substrate ground |
| VINP, VINN | input | VCM plus or minus 0.2 V | differential input, 0.8 Vpp full scale |
| VREFP, VREFN | input | 0.8, 0.4 V | references, each decoupled on chip by 20 pF; the driver of VREFP sources, and that of VREFN sinks, a DC current of 0.43 to 0.53 mA (0.48 mA at tt) through the threshold string, the two level DACs and the flash reference ring, besides the sub-DACs' switching charge; the full scale follows VREFP - VREFN at the pins, so each ohm in series with each pin takes 0.86 to 1.07 mV off it |
| VCM | input | 0.6 V | common-mode reference, decoupled on chip by 20 pF |
| IBIAS | input | 20 uA into the pin | bias current |
| CLK | input | 40 MHz, 50% duty | conversion clock |
| CAL_IN1 to CAL_IN7 | input | VDDD logic | stage k samples VCALP/VCALN instead of its input (the idle code gives zero input) |
| CAL_DAC1 to CAL_DAC7 | input | VDDD logic | stage k's sub-DAC takes VCALP/VCALN instead of its decision |
| CAL_FLASH | input | VDDD logic | the flash samples VCALP/VCALN instead of stage 7's residue |
| CAL_LEVEL[4:0] | input | VDDD logic | level code B: VCALP - VCALN = (B - 16)/16 Vref; 16 when idle |
| CAL_SHIFT[2:0] | input | VDDD logic | flash threshold shift j from -4 to 3, two's complement, in steps of Vref/16; 0 when idle |
| D1H, D1L to D7H, D7L | output | VDDD logic | each stage's decisions, thermometer: D = DH + DL - 1 |
| F2, F1, F0 | output | VDDD logic | flash decisions at +Vref/2, 0 and -Vref/2 |

The reference current is the idle `ladder_ua` of `ladder_check`: 481, 431, 432 and 535 uA at tt, ss_hot,
ss_cold and ff_cold (`signoff sim` at each corner on commit 8e6d059, 2026-12-22). While that bench applies the
levels +15 and -1 with shifts 3 and -4 it is 8 to 15 uA higher. With each reference from 10 ohm, as in that
bench, VREFP - VREFN at the pins was 0.3894 to 0.3915 V over the four corners instead of 0.4 V.

Vref is 0.4 V differential, so an LSB of the 9-bit word is 1.5625 mV. The CAL_* lines come from the engine
and are not registered in the macro. The engine changes each line at the clock edge that starts the sampling
phase of the stage that takes it (odd stages sample while CLK is high, even stages and the flash while it is
low), and the line must settle within that phase. For a zero-input conversion the code is 16 while the stage
samples and the level while it amplifies. Stage k's decisions are valid from half a period after its sampling
instant for one half period; the flash's from the end of stage 7's amplification until its next decision.
The engine also drives CAL_FORCE and CAL_FD[1:0] (a forced decision for stage k+1 in calibration step 1),
which the model obeys and the macro does not have yet (`signoff/pending`, `forced_decision`).

## Engine ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | CLK of the macro |
| rst_n | input | 1 | asynchronous reset, active low, released on a rising edge |
| cal_start | input | 1 | high while the engine is idle: start a calibration (a one-period pulse) |
| cfg_dither | input | 1 | flash shift dither during calibration (normally 1) |
| cfg_fine | input | 1 | fine LMS gear after the coarse one (normally 1) |
| d_h, d_l | input | 7 each | D1H to D7H and D1L to D7L, bit 0 is stage 1 |
| f | input | 3 | F2, F1, F0 |
| reg_we, reg_addr, reg_wdata, reg_rdata | register port | 1, 6, 20, 20 | coefficients and status, below |
| cal_in, cal_dac, cal_flash, cal_level, cal_shift | output | 7, 7, 1, 5, 3 | the macro's CAL_* lines |
| cal_force, cal_fd | output | 1, 2 | forced decision of stage k+1 in step 1 |
| cal_busy | output | 1 | calibration running; DOUT is not valid |
| dout | output | 11 | corrected word, two's complement, LSB/4 = Vref/1024, saturating |

The decisions of a conversion are aligned at the fifth rising edge after stage 1 sampled it, and its word reaches DOUT seven periods later. The coefficients are signed fixed
point with 16 fractional bits (20 bits in all); writes are taken only while the engine is idle.

| address | register | access |
|---|---|---|
| 0x00 to 0x06 | alpha1 of stages 1 to 7 | read, write |
| 0x08 to 0x0E | g of stages 1 to 7 | read, write |
| 0x10, 0x11 | alpha3 of stages 1 and 2 | read, write |
| 0x12, 0x13 | offsets c1 and c2 of the last calibrated stage | read |
| 0x20 | status: bit 1 calibrated, bit 0 busy | read |
| 0x21 | conversions taken by the last calibration | read |
| 0x3F | write 1: rebuild the correction weights from the written alpha1 and g | write |

## Calibration

For each stage k from 7 down to 1, with stages k+1 to 7 already corrected:

| step | what the stage and its neighbour see | what is estimated | conversions |
|---|---|---|---|
| 1 | stage k+1 takes each level on its input, its decision forced; 32 readings a level after one settling conversion | the level as the corrected back end reads it (D_cal) | 33 a level |
| 2 | stage k samples the idle code, its sub-DAC takes a level of random magnitude and sign | alpha1, alpha3 (stages 1 and 2) and offset c1 by LMS | 2,304 (stages 1, 2), 1,024 (3, 4), 256 (5 to 7) |
| 3 | stage k's input and sub-DAC both take the level, in blocks of one settling conversion and seven readings | g and offset c2 by LMS | 1,024 (stages 1 to 4), 256 (5 to 7) |

The levels are 1, 4, 8, 12 and 15 Vref/16 for stages 1 to 4, 1 to 12 for stages 5 and 6 and 1 to 8 for stage 7,
whose readings must stay inside the shifted flash's range. In steps 1 and 3 the first conversion of each level
is not read, so that what the ladder still holds of the level before does not enter the readings; in step 2
the level and its sign are drawn pseudo-randomly each conversion, so what is held does not correlate with the level. Throughout, the flash
thresholds step through eight positions Vref/16 apart and the engine adds each shift back. The LMS loops run
a coarse gear for the first quarter of each step and a fine gear after it. One calibration takes 14,854
conversions (371 us at 40 MS/s).

## Output word

The corrected value of equation (4) of Moosazadeh and Yavari, "A Calibration Technique for Pipelined ADCs
Using Self-Measurement and Histogram-Based Test Methods" (section II), is rounded to an 11-bit
two's-complement word with two bits below the 9-bit LSB, saturating at the ends. `tools/pipeline.py` holds the
same arithmetic bit for bit, and `tests/test_engine_words.py` holds the RTL to it on the ramp's decisions.

## Specification rows

The source says what each figure comes from: the real-number model with parameters from block simulations
at the same corner, the transistor-level schematic with estimated wire loads, the extracted layout, or the
engine's logic. Figures are from the clean-clone run of `.ci/run` on commit a5ef2cd (2026-12-22)
unless a run is named; the README's results table is the same.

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

Stretch rows gate nothing. A row marked pending stands on `signoff/pending` with its figure and reason.

The schematic misses the settle limit at ss_cold for a full-scale input, because the residue approaches its
final value with a slow tail. The settle bench's 8.15 ns is read against the residue at the end of an amplify
phase stretched by one period, about one and a half periods after amplification starts, before that tail has
settled, and its input is 0.975 Vref, not the full scale. The bench passes in `signoff run`, so the row has no
line of its own on `signoff/pending`; the settling requirement, which the specification sets on the extracted
transistors, stands there as `stage1_settle`, missed.

## Model figures

The model bench (`tools/model_bench.py`) fits each stage cell's quasi-static transfer, searches each
comparator's threshold in the whole converter at the residue common mode that its stage delivers, takes the
stage-1 amplifier's noise from `.noise` plus kT/C (an estimate, since ngspice has no periodic noise analysis),
and measures stage 1's g by a full-speed self-measurement transient. It then runs the engine against the
model from ideal start values and converts a 4096-point coherent sine at bin 1949 (19.03 MHz) at -1 dBFS.

Model bench at each corner, in the CI run on commit a5ef2cd (2026-12-22; `make model CORNER=C` runs one):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| SNDR calibrated (uncalibrated), dB | 47.02 (42.01) | 44.10 (37.06) | 44.68 (37.76) | 48.38 (43.27) |
| SFDR calibrated (uncalibrated), dB | 62.93 (45.75) | 52.90 (39.54) | 57.59 (41.47) | 62.87 (46.79) |
| SNDR with the true coefficients, dB | 47.06 | 46.03 | 44.57 | 48.61 |
| SNDR of the fitted g alone (`sndr_quant_db`), dB | 54.07 | 53.54 | 53.39 | 54.16 |
| budget: quantisation, noise, distortion, thresholds, calibration, mV rms | 0.49, 0.27, 0.05, 0.94, 0.12 | 0.52, 0.31, 0.21, 1.05, 0.92 | 0.53, 0.25, -0.06, 1.34, -0.23 | 0.48, 0.24, 0.07, 0.73, 0.21 |
| stage 1 g, alpha1, alpha3 (transfer) | 1.9528, 0.9765, 0.0054 | 1.9161, 0.9582, 0.0288 | 1.9210, 0.9607, 0.0126 | 1.9600, 0.9802, 0.0023 |
| stage 2 g, alpha1, alpha3 | 1.9513, 0.9757, 0.0061 | 1.9120, 0.9563, 0.0186 | 1.9172, 0.9589, 0.0037 | 1.9589, 0.9794, 0.0042 |
| stage-3 cell g, alpha1, alpha3 (stages 3 to 7) | 1.9494, 0.9749, 0.0040 | 1.9187, 0.9589, 0.0362 | 1.9231, 0.9615, 0.0152 | 1.9559, 0.9782, 0.0013 |
| stage 1 g by full-speed self-measurement | 1.9549 | 1.9219 | 1.9240 | 1.9616 |
| thresholds, stage 1 and stage 7, Vref (design 0.25) | 0.240, 0.476 | 0.243, 0.460 | 0.241, 0.532 | 0.237, 0.433 |
| flash outer thresholds, Vref (design 0.5) | -1.015, 1.019 | -0.929, 0.935 | -0.957, 0.968 | -0.986, 0.990 |
| residue common mode, stage 1 and stage 7, mV | 594, 525 | 593, 535 | 594, 533 | 594, 538 |
| input noise: stage-1 amplifier, kT/C, total, uV rms (estimate) | 135, 90, 162 | 155, 96, 183 | 119, 75, 141 | 120, 83, 146 |
| ladder level held at the next sample | 0.050% | 0.206% | 0.158% | 0.019% |

The budget terms are the rms error at the input that each effect adds, from runs that add one effect at a
time (quantisation with the fitted g alone, then noise, the cubic terms, the simulated thresholds and the
engine's own coefficients). A negative term means that adding the effect lowered the error in that run.
The thresholds dominate: the residue common mode falls along the pipeline, so the later comparators trip
late (stage 7 near 0.48 Vref) and the flash's outer comparators beyond 0.93 Vref, where they never trip.

![Model spectra](plots/model_spectrum.png)

The model at tt, calibrated and uncalibrated (model bench run of 2026-12-22 on commit dadbd4e, drawn by
`python3 tools/plots.py model RUN_FOLDER`).

## Sine through the transistor converter

`make sine` converts a -1 dBFS coherent sine at bin 61 of 128 (19.06 MHz) with the whole transistor
converter at tt, corrected with coefficients fitted in the same run. On 2026-12-21 (circuit of commit
dc65ca6) it gave 47.27 dB SNDR corrected (41.09 dB uncorrected) and 54.61 dB SFDR, against the model's
47.02 dB at tt. The two SFDR figures are not comparable, since 128 points spread the spurs differently from
4096.

![Transistor sine](plots/transistor_sine_spectrum.png)

## Ramp and self-measurement

![Ramp error](plots/ramp_error.png)

The error of the corrected word along the 128-step ramp through the transistor converter at tt, against the
3 LSB limit (`adc_ramp` at tt on commit dc65ca6, drawn by `python3 tools/plots.py ramp RUN_FOLDER`).

![Self-measurement of stage 1](plots/self_measurement_stage1.png)

Stage 1 under self-measurement at tt, from the same run: the residue with zero input and the level on the
sub-DAC, and with the level on both paths, each against the level read at the ladder. The lines are the
fitted -alpha1 and g - alpha1.

## Engine figures

The engine bench (`tools/engine_bench.py`) runs the RTL in Icarus around the model with the block figures of
the model bench at tt (`tests/cases/model_tt.json`), from ideal start values, for twenty seeds of noise,
comparator offset (6.44 mV sigma) and capacitor spread among stages 3 to 7, and once with planted offsets (5 mV
of residue offset, 3 mV at the inputs of stages 1 and 2). Each case calibrates and then converts a 4096-point
sine; a case fails if the calibrated SNDR falls more than 0.5 dB below the SNDR with the true coefficients, if
a coefficient of stages 1 to 4 is more than 2% off (10% for stages 5 to 7), if any output is unknown, or if a
word differs from `tools/pipeline.py`. Worst over the judged cases (CI run on commit a5ef2cd):

| stage | alpha1 error | g error | alpha3 error |
|---|---|---|---|
| 1 | 0.30% | 0.30% | 90.7% |
| 2 | 0.66% | 0.64% | 177.3% |
| 3 | 0.33% | 0.34% | |
| 4 | 0.46% | 0.56% | |
| 5 | 1.75% | 1.43% | |
| 6 | 1.90% | 1.20% | |
| 7 | 4.10% | 3.69% | |

| figure | value |
|---|---|
| failures | 0 |
| conversions to the end of calibration | 14,854 |
| largest SNDR loss against the true coefficients | 0.38 dB (planted offsets: 52.15 against 52.53 dB) |
| without the shift dither, without the fine gear, without noise (seed 1) | 52.16, 52.51, 53.41 dB calibrated |
| stage-1 thresholds moved 80 mV either way, ramp with the true coefficients | 0.02 LSB more error than the nominal case early, none late (0.25 LSB allowed); residues within 0.92 Vref |
| unknown outputs after reset and after a reset in mid-calibration (Icarus) | 0 of 7,492 checks |
| CPU | 318 s |

The coefficients of the later stages land far from their block values because each stage reads its levels
through the shifted 2-bit flash and the stages after it (`doc/notes/engine-accuracy.md`); the converter's
SNDR barely sees it, because an error in stage k counts 2^(k-1) times less.

The engine goes through the kit's stock OpenROAD flow on sg13g2_stdcell by `flow/run.sh` (`make flow`),
with Booth multipliers and plain carry-lookahead adders, timed after routing at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners with a 5% derate (CI run on commit a5ef2cd):

| figure | value |
|---|---|
| cells | 20,740 |
| cell area, utilisation | 272,908 um2, 58% |
| setup slack at 40 MHz, slow and fast | 0.929 ns, 2.091 ns |
| hold slack, slow and fast | 0.222 ns, 0.098 ns |
| router violations, KLayout DRC errors (density rules off), antenna violations | 0, 0, 0 |
| run time | 3,648 s of wall time, 5,603 CPU-s on two threads (3,162 s and 5,715 CPU-s alone on the machine, `make flow`) |

The calibration lines are timed to settle 3 ns after the edge that launches them, and the decisions are
taken with 2 ns of input delay after the edge that latches them. Most of the cell area is in the multipliers of
the estimator and the correction (Booth multipliers took the engine from about 33,000 to 21,000 cells). It
is about seven and a half times the drawn stage-1 slice; no row of the specification bounds it.

![Engine convergence](plots/engine_convergence.png)

The running alpha1 and g of stages 7, 2 and 1 in the engine bench at seed 1 (run of 2026-12-22 on commit
dadbd4e, drawn by `python3 tools/plots.py engine RUN_FOLDER`). Each stage's estimate moves in its own
steps 2 and 3 and holds after them.

## Power

By block at tt, from `make power` (the whole converter converting, each supply branch measured; run of
2026-12-21 on the circuit of commit dc65ca6):

| block | power |
|---|---|
| stage 1 | 0.885 mW |
| stage 2 | 0.467 mW |
| stages 3 to 7 | 0.254 to 0.256 mW each, 1.276 mW in all |
| flash | 0.016 mW |
| bias | 0.071 mW |
| clock generator | 0.071 mW |
| references (VREFP, VREFN, VCM, ladder included) | 0.249 mW |
| total | 3.04 mW |

The engine's power is not simulated.

## Drawn stage 1

![Stage-1 layout](plots/stage1_layout.png)

The stage-1 slice as drawn by `layout/stage1.py` (`make picture`), 208.7 by 172.6 um.

`signoff run signoff/stage1.toml` checks the drawn slice against `spice/stage1_drawn.spice` and simulates
its extracted netlist in the settle bench, with the schematics of its neighbours (CI run on commit a5ef2cd, 2026-12-22):

| item | result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | match |
| area (own row `stage1_area`, 30,000 um2) | 36,030 um2, pending |
| settle on the extracted stage 1 (own row `stage1_settle`, 10 ns), conversions 6 and 8 | 5.35 and 7.63 ns (tt), 13.48 and 7.98 (ss_hot), 12.70 and 6.73 (ss_cold), 3.18 and 6.85 (ff_cold), pending |

In conversion 6 at the slow corners the extracted residue creeps in with a slow tail. The schematic already
has that tail, and the wiring of the drawn slice makes it larger, most of all that of the Cs bottom plates and
the references (`doc/notes/stage1-layout.md`). The converter's benches still simulate the stage-1 schematic
with estimated wire loads, because the extracted stage 1 misses settling at the slow corners
(`signoff/pending`, `stage1_extracted`).

## Blocks

| block | file | transistors |
|---|---|---|
| stage (any scale) | `spice/stage.spice` with `mdac`, `ota`, `cmp`, `decode`, `bootsw` | 225 |
| flash | `spice/flash2.spice` | 121 |
| ladder | `spice/ladder.spice` | 126 |
| clock generator | `spice/clkgen.spice` | 76 |
| bias and shared CMFB gates | `spice/bias.spice` | 28 |
| whole converter | `spice/crest_adc.spice` | 1,930 |
| engine | `rtl/crest_cal.sv` and the modules it holds | 20,740 standard cells after routing |

`tests/test_device_count.py` counts the transistors from the netlists and holds the whole converter to 2,000.
