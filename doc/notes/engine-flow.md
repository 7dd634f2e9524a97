# Run time of the engine's flow

The ledger planned 900 CPU-seconds for the engine's OpenROAD flow on one thread. The flow as it stands (`flow/run.sh`, 20,740 cells, 55% utilisation) takes 5,715 CPU-s and 3,162 s of wall time on two threads when the machine is otherwise idle (`make flow`, 2026-12-22), and 5,603 CPU-s and 3,648 s inside CI (commit a5ef2cd). It meets its rows: 0.929 ns of setup slack, 0.098 ns of hold slack, no violation.

## Where the time goes

- Detailed routing takes about 4,100 CPU-s. Its first pass leaves 3,692 violations, and three more passes bring them to 1,042, 811, 7 and 0, at 6 to 7 minutes each on two threads. The antenna repair that follows reroutes for another 1,000 CPU-s.
- Global routing takes about 730 CPU-s, synthesis, placement and clock tree about 450, and DRC, timing and antennas a few minutes together.

## What was tried

| run | change | first-pass violations | kept |
|---|---|---|---|
| 1 | 55% utilisation, placement density 0.62 | 3,692 | yes |
| 2 | 40% utilisation, density 0.5 | 3,814 | no, stopped after the first pass |
| 3 | 30% utilisation, density 0.4 | 3,711 | no, stopped after the first pass |

A larger core does not remove the violations, so they do not come from congestion. Which rules the first pass breaks was not read yet. The track and layer settings in `flow/make_tracks.tcl` and `flow/fastroute.tcl` came from a 5,000-cell trial of the flow, where they halved the detailed routing time. The next steps are that reading and a smaller engine (the multipliers hold most of its cells). The overrun is listed as `engine_flow_time`.
