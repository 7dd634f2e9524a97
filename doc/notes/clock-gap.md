# Clock non-overlap gap

The clock generator makes P1 and P2 from CLK with a cross-coupled pair of NOR gates. Each NOR output (E1, E2) drives its early phase (P1E, P2E) through a buf_16 and its latch clock (LC1, LC2) through an inverter and a buf_8. The full phase is the OR of E and E delayed by a buf_1, buffered by a buf_16, so it rises with E and falls one buf_1 and one OR later. That difference is the early lead. Each full phase is fed back from its pin through a dlygate4sd1_1 to the other NOR, so a phase can only rise once the other has fallen at the pin with its real load. The gap is therefore the sum of the delay cell, the NOR, the OR and the output buffer into the phase line.

The architecture (Blocks, Timing at 40 MS/s) asks for a gap of 0.6 ns, 0.4 to 0.9 ns at every corner, a lead of 0.2 ns and edges of 100 ps or less into the loads.

## Measurement

`benches/clock_gap.sp` runs the clock generator inside the whole converter, so every line carries its real load: the switch gates, bootstraps and comparators of the seven stages, the flash and the gate boosters of the bias block. The input sits at 0.1 V differential and the slow nodes start at their running values, as in the ramp. The second clock period is measured, with every time taken at the 50% crossing at the generator's pins:

| figure | from | to |
|---|---|---|
| gap_p1_p2_ns | P1 fall | P2 rise |
| gap_p2_p1_ns | P2 fall | P1 rise |
| lead_p1_ns, lead_p2_ns | P1E fall | P1 fall (and P2E to P2) |
| edge_ns | worst 10 to 90% edge of P1, P2, P1E and P2E, both directions | |
| latch_lc1_ns, latch_lc2_ns | P1E fall | LC1 rise (and P2E to LC2) |

The bench checks that every edge was found within 4 ns of its clock edge and stops otherwise. A run takes about 2 CPU-minutes a corner. With a 20 ps step in place of 100 ps the gap at tt moved by 2 ps.

The bench is `clock_gap` in `signoff/blocks.toml`, and three own rows of `signoff/crest_pipe.toml` judge it at every corner in CI: `clock_gap` (gap_ns, both ways, 0.4 to 0.9 ns), `clock_edge` (edge_ns, 0.1 ns or less) and `clock_latch` (latch_ns, LC1 and LC2, 0.05 ns or less). The figures below came from a configuration of the same limits and blocks that listed this deck before it joined `signoff/blocks.toml`:

```
signoff sim CONFIG clock_gap --corner tt,ss_hot,ss_cold,ff_cold -j 1
```

## Results

Before is the generator as it was, after is the present one (a buf_8 beside the buf_16 on P2). Times in ns, edges in ps.

| corner | | gap P1 to P2 | gap P2 to P1 | lead P1 | lead P2 | worst edge | LC1 after P1E | LC2 after P2E |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.515 | 0.512 | 0.213 | 0.221 | 78 (P2 rise) | 32 | 39 |
| tt | after | 0.528 | 0.508 | 0.213 | 0.233 | 63 | 32 | 39 |
| ss_hot | before | 0.807 | 0.804 | 0.334 | 0.346 | 113 (P2 rise) | 48 | 60 |
| ss_hot | after | 0.828 | 0.798 | 0.334 | 0.367 | 89 | 48 | 62 |
| ss_cold | before | 0.828 | 0.824 | 0.342 | 0.354 | 100 (P2 rise) | 45 | 58 |
| ss_cold | after | 0.851 | 0.822 | 0.342 | 0.374 | 77 | 45 | 58 |
| ff_cold | before | 0.338 | 0.336 | 0.140 | 0.146 | 53 | 22 | 27 |
| ff_cold | after | 0.346 | 0.334 | 0.140 | 0.154 | 43 | 22 | 28 |

The P2 rise was over the 100 ps budget at ss_hot, so a buf_8 now drives P2 beside its buf_16. P2 carries the flash as well as the even stages and was the slowest line at every corner. The extra input on the OR output lengthens the P1 to P2 gap by 9 to 23 ps and the P2 lead by 8 to 21 ps.

The stage-1 residue settles as before with the present generator (`signoff sim signoff/crest_pipe.toml settle settle_50 --corner tt,ss_hot,ss_cold,ff_cold -j 2`, both conversions of each bench):

| corner | t_settle_ns (max 10) | err_pct at 50 MS/s (max 0.1) |
|---|---|---|
| tt | 3.18, 7.43 | 0.005, 0.012 |
| ss_hot | 8.06, 8.15 | 0.067, 0.051 |
| ss_cold | 6.48, 6.96 | 0.035, 0.006 |
| ff_cold | 3.28, 6.58 | 0.008, 0.008 |

The gap itself is not fixed. It is 0.33 to 0.35 ns at ff_cold, under the 0.4 ns floor, while the slow corners already use most of the room below 0.9 ns.

## What limits the gap

Every part of the gap is a gate delay, and gate delays follow the MOS corner and the supply together. From ff_cold (1.32 V) to ss_cold (1.08 V) the present path stretches 2.45 times, while 0.4 to 0.9 ns allows 2.25. A throwaway deck of the generator alone, with lumped loads chosen to match the edges and the gap seen in the converter at tt (P1 130 fF, P2 170 fF, P1E 100 fF, P2E 80 fF, LC1 and LC2 100 fF), splits the P1 to P2 gap as follows:

| part | ff_cold (ps) | ss_cold (ps) | ratio |
|---|---|---|---|
| dlygate4sd1_1, from the P1 pin | 96 | 238 | 2.48 |
| nor2_2 | 76 | 167 | 2.20 |
| or2_2, into the buf_16 input | 106 | 282 | 2.66 |
| buf_16 into P2 | 64 | 153 | 2.39 |

The same spread holds for every kit cell we tried alone in a throwaway deck (driven by a 100 ps edge into 5 fF, worst slow corner over ff_cold): a chain of inv_1 2.25, dlygate4sd1_1 2.19, dlygate4sd2_1 2.12, dlygate4sd3_1 2.18, nand4_1 stack 2.33, nor4_1 stack 2.46 to 2.58, mux2_1 2.38, buf_1 into 200 fF 2.39. Heavily loaded stages spread most, and the long-channel dlygate4sd3_1 trades a smaller process spread (1.81 at -40 C) for a slower ss_hot. No chain of these cells can therefore hold 0.4 to 0.9 ns with margin. Even a gap made only of the best one would span about 0.42 to 0.89 ns, and the output stages cannot be avoided. Lengthening the present path moves both ends up together: with dlygate4sd2_1 in place of dlygate4sd1_1, the lumped model gives 0.395 ns at ff_cold and 0.93 ns at the slow corners.

## Open points

- The gap floor at ff_cold (0.33 ns) is unmet. Holding the window needs a delay that does not follow the MOS corner, for example a poly resistor and MIM capacitor stage, whose spread is set by the resistor and capacitor corners. The block is limited to kit cells at present, so this is a change of the block's contents and needs the plan to allow it.
- The comparators' decisions and the decode are built from the same devices and are also fastest at ff_cold. Their delay at each corner against the gap has not been measured here.
- The lead is 0.33 to 0.37 ns at the slow corners against 0.2 ns nominal. The plan gives no range over corners for it.
- LC2 rises 58 to 62 ps after P2E falls at the slow corners (LC1 45 to 48 ps), while the comparator budget allows 0 to 50 ps after the early phase falls.
