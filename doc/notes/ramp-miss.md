# Ramp error above 3 LSB

The first whole-converter ramp at tt (`make ramp`, 2026-12-20) converts every step, and the correction with the self-measured coefficients takes the worst error from 29.1 LSB to 5.42 LSB. The row asks for 3 LSB.

What the data shows:
- The error is not a gain or offset error. After the best straight line, 5.9 LSB (2.9 LSB rms) remains, against about 0.55 LSB rms that the back end's 1.9 LSB step alone would leave.
- A least-squares fit of all fourteen coefficients (g and alpha1 of every stage) to the ramp itself still leaves 1.8 LSB rms, with values far from any circuit (stage-2 g of 0.97). So no set of coefficients explains the decisions, and the cause is in the decisions that the whole converter produced, not in the self-measurement fit, which agreed within 0.04% between two runs.
- The self-measured coefficients of stages 1 and 2 agree with each other and with the OTA gain (gamma1 near 0.86).

Not found yet. Candidates to test next, each with a short transient of the whole converter at a fixed input: the read-out instants of each stage's decisions against the latch clocks, the flash input multiplexer, and a residue of each stage compared with its input and decision.
