# Cost of the whole-converter transient

The plan put the 128-conversion ramp at about 25 CPU-minutes a corner. The first cut measured 2.4 CPU-seconds per simulated nanosecond at tt with 3,411 MOS (the first landing counted 3,292, because its counter stopped at the `$` comments beside the devices), about 2.3 CPU-hours a corner, and the ramp ran outside CI. About 77% of the time is spent evaluating the PSP devices, about 15 time points a nanosecond at 4 Newton iterations each, so cost follows the device count and the simulated time.

What was done:
- The calibration decode (290 MOS) and the ladder's level and shift registers with their decoders (about 420 MOS) moved to the engine, which drives per-stage selects and the DAC codes that stay static through a conversion.
- Each stage lost its zero-input path (a bootstrap and five switches): for a zero input it samples the ladder's idle code.
- The bootstrapped switch went from 19 to 10 MOS (`doc/notes/block-simulation-faults.md`). The converter holds 1,914 MOS, and `tests/test_device_count.py` holds it to 2,000.
- The `tran` step of the whole-converter decks is 400 ps instead of 100 ps, which caps ngspice's step less often: a 150 ns trial at tt took 7,276 Newton iterations against 9,234. Method trap took 5,357, but the kit's models stall more often under it, so gear stays. The decks write ngspice's own time points rather than a `linearize` grid, because a grid of the step interpolated the residues across the phase edges where they are read.
- The three stage cells are fitted in one run of 0.57 us, each with a ladder of its own, and the ramp runs as two chunks of 64 conversions, each after four warm-up conversions, 3.56 us in all, started from the slow nodes that the fit run reached at the same corner.

Measured with `signoff sim signoff/crest_pipe.toml adc_ramp --corner tt` (2026-12-21, the machine shared with other runs): the fit took 470 CPU-seconds (0.83 CPU-seconds per nanosecond with about 1,600 MOS in four stage cells and three ladders) and the two chunks 4,484 CPU-seconds (1.26 per nanosecond), 83 CPU-minutes a corner and 59 minutes of wall time. That is three times the plan's 25 CPU-minutes but inside its count budgets (2,000 MOS, 3.6 us of the converter, 1.2 us of stage cells), and four corners fit CI on 8 cores.
