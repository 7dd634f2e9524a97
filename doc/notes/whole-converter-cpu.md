# Cost of the whole-converter transient

The plan put the 128-conversion ramp at about 25 CPU-minutes a corner. A 100 ns run of the whole converter at tt (3,300 MOS with the lean ladder, `reltol=1e-3`, 100 ps step limit) took 242 CPU-seconds: 65 Newton iterations a nanosecond at 37 ms each, about 10 us for each PSP evaluation. The 3.4 us ramp therefore costs about 2.3 CPU-hours a corner, and the four corners would not fit in CI's 120 minutes.

Causes:
- Every mid-rail switch is bootstrapped (R2), and a bootstrap is 19 MOS, so each stage carries about 170 MOS of bootstraps.
- A `tran` step of 20 ps also capped the time step at 20 ps. A 100 ps step halved the iterations.
- `reltol=1e-4` doubled the iterations again against the default.

What was done:
- The OTAs' four fixed-level bootstraps each moved into the bias block as two shared ones (P1 and P2 at VCM), which removed about 500 MOS.
- The decode latches went, since the comparators' SR latches already hold each decision through the amplify phase (about 200 MOS).
- The ladder's boosted switch array (920 MOS) became R-2R DACs with their switches at the references (504 MOS, most of it in the level registers).
- The ramp runs in eight parallel chunks of 16 conversions, each from the same preset state with five conversions of warm-up, from `long/ramp.toml` outside CI. Its rows stay pending.
