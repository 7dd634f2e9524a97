# CI failure of the first engine commits, and the order of the benches

## The failure

CI on the first engine commits (2026-12-21) exited 2 after 5,349 s. Only the end of its output was kept, and that showed `signoff/stage1.toml` OPEN with every settle run timed out, and the converter's configuration failed. Two faults of that tree would each fail it:

- The planted logic fault (`tests/faults/engine_g_sign.patch`) was written against an estimator that kept g in its own accumulator. After the accumulators were shared, the patch no longer applied, and a patch that does not apply fails the faults check. The patch was made again on the shared accumulator's step-3 update, and it is caught: 59 errors on a patched copy.
- `signoff/pending` still listed the engine's rows as not built. The rows that now pass (the engine bench, convergence, reset and the three flow rows) left rows under which nothing fails, which signoff refuses. The list was rewritten from the runs.

The drawn stage 1 was judged at nice 10 beside the converter. With the model bench, the engine and its flow added, the converter's jobs kept all eight cores busy, and the stage-1 settle runs got almost no CPU until their 30-minute limit. The drawn stage 1 now runs at normal priority, and its rows took 673 s in the next CI run.

## Order of the benches

In the CI run on commit a5ef2cd the benches started in the order of the specification's rows, not in their order in `signoff/blocks.toml`. The model bench started first. The short benches and `cmp_offset`'s thirty samples followed, then `adc_ramp` 19 minutes in and the engine's flow a few seconds after it. The ramp's chunks ended about 69 minutes in. The flow, sharing the cores with them, ended last at about 80 minutes, and the faults brought CI to 83.5 minutes. Moving a bench in `signoff/blocks.toml` does not move it in this order, so the flow's run time (`engine_flow.md`) is what sets CI's end.

## A slower second run

CI on commit 5977f33, with the same benches, took 6,083 s (101.4 minutes). Every bench's own CPU figure was 12 to 24% higher than in the run on a5ef2cd (`adc_ramp` 4,706 against 4,143 CPU-s at tt, the engine's flow 6,949 against 5,603), which points to the machine, since no bench changed between the two commits. The flow started at the same point, 19 minutes in, ran 4,469 s, and again ended last. Within the 90-minute aim there is no room for such a spread; the flow's run time is the part to cut (`engine_flow.md`). Listed as `ci_time`.
