# CREST-PIPE datasheet

CREST-PIPE is a 9-bit, 40 MS/s pipelined ADC hard macro on IHP SG13G2. The input is sampled directly by
stage 1 (no sample-and-hold), seven 1.5-bit stages resolve it against thresholds at plus and minus Vref/4,
and a 2-bit flash takes the last residue. Each stage is a flip-around MDAC with bottom-plate sampling on
cap_cmim, a single-stage low-gain residue amplifier with switched-capacitor CMFB, two StrongARM
comparators and the decode that drives its sub-DAC. The amplifiers' gain error, the capacitor ratio and the
cubic term of stages 1 and 2 are corrected digitally with coefficients measured by modified
self-measurement. Every capacitor of a stage samples the input, and only Cs (Cf plus a part Cz that
behaves as D = 0) takes the sub-DAC, so the sub-DAC step stays at half the stage gain. The circuit is
transistor-level schematic throughout; nothing is drawn yet.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | amplifiers, comparators, switches |
| VDDD | supply | equal to VDD | clock generator, decode and calibration logic |
| VSS | ground | 0 V | one substrate ground |
| VINP, VINN | input | VCM plus or minus 0.2 V | differential input, 0.8 Vpp full scale |
| VREFP, VREFN, VCM | input | 0.8, 0.4, 0.6 V | references, each decoupled on chip by 20 pF |
| IBIAS | input | 20 uA into the pin | bias current |
| CLK | input | 40 MHz, 50% duty | conversion clock |
| CAL_IN1 to CAL_IN7 | input | VDDD logic | stage k samples VCALP/VCALN instead of its input (the idle code gives zero input) |
| CAL_DAC1 to CAL_DAC7 | input | VDDD logic | stage k's sub-DAC takes VCALP/VCALN instead of its decision |
| CAL_FLASH | input | VDDD logic | the flash samples VCALP/VCALN instead of stage 7's residue |
| CAL_LEVEL[4:0] | input | VDDD logic | level DAC code B: VCALP - VCALN = (B - 16)/16 Vref; 16 when idle |
| CAL_SHIFT[2:0] | input | VDDD logic | flash threshold shift j from -4 to 3, two's complement, in steps of Vref/16; 0 when idle |
| D1H, D1L to D7H, D7L | output | VDDD logic | each stage's decisions, thermometer: D = DH + DL - 1 |
| F2, F1, F0 | output | VDDD logic | flash decisions at +Vref/2, 0 and -Vref/2 |

The CAL_* lines come from the start-up engine and are not registered in the macro. Each must change
after the amplify phase before it has ended and settle within the sampling phase of the stage that takes
it (the benches change them 1 ns after the clock edge that starts that phase). For a zero-input
conversion the code is 16 while the stage samples and the level while it amplifies. Stage k's decisions
are valid from half a period after its sampling instant for one half period; the flash's from the end of
stage 7's amplification until its next decision.

## Output word

The corrected value of equation (4) of Moosazadeh and Yavari, "A Calibration Technique for Pipelined ADCs Using Self-Measurement and Histogram-Based Test Methods" (section II), is rounded to an 11-bit
two's-complement word with two bits below the 9-bit LSB (LSB/4 = Vref/1024), saturating at the ends.
`tools/pipeline.py` holds the correction and the word.

## Measured

All figures are from transistor-level schematics with estimated wire loads, from the local runs of
2026-12-21 described in the README. Stage 1 is drawn, and its extracted netlist does not yet meet the
settling row (README, Drawn stage 1), so none of these figures comes from it.

| figure | value |
|---|---|
| stage-1 residue settling to 0.1% from the P2 edge | 8.16 ns at ss_hot |
| residue amplifier DC gain, phase margin | 24.7 to 27.6 dB, 100 deg or more |
| comparator offset | 6.4 mV sigma, 30 seeds at tt |
| stage-1 g, alpha1, alpha3 by self-measurement at tt | 1.9601, 0.9805, 0.0148 |
| 128-step ramp, worst error of the corrected word at tt | 1.70 LSB (4.53 LSB uncorrected) |
| power at tt | 2.97 mW |

![Self-measurement of stage 1](plots/self_measurement_stage1.png)

Stage 1 under self-measurement at tt: the residue with zero input and the level on the sub-DAC, and with
the level on both paths, each against the level read at the ladder. The lines are the fitted -alpha1 and
g - alpha1.

![Ramp error](plots/ramp_error.png)

The error of the corrected output word along the 128-step ramp at tt, against the 3 LSB limit. The plots
are made by `tools/plots.py` from the `make ramp` run folder.

## Blocks

| block | file | transistors |
|---|---|---|
| stage (any scale) | `spice/stage.spice` with `mdac`, `ota`, `cmp`, `decode`, `bootsw` | 225 |
| flash | `spice/flash2.spice` | 121 |
| ladder | `spice/ladder.spice` | 126 |
| clock generator | `spice/clkgen.spice` | 76 |
| bias and shared CMFB gates | `spice/bias.spice` | 28 |
| whole converter | `spice/crest_adc.spice` | 1,926 |

`tests/test_device_count.py` counts these from the netlists and holds the whole converter to 2,000.
