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

RESULTS_BODY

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
