# Stage-1 layout

The drawn stage 1 is written by one klayout.db script, `layout/stage1.py` (`make layout`), from the kit's PCells
(SG13_dev: nmos, pmos, cmim, isolbox, ntap1, ptap1, via_stack) and the kit's standard-cell GDS. It writes
`build/stage1.gds`, and beside it the leaf cells, which were checked on their own while the slice was drawn.
No tool routes anything: every wire is a coordinate in the script, worked out from the device positions.

## Floorplan

The capacitor array sits at the top on the axis of symmetry. The P half is on the left: its four bootstrapped
switches stacked from the bottom (input, level, flip, sub-DAC level) and the sampling and sub-DAC switches at
the top, level with the array. The N half is its mirror image on the right. Between the halves, below the
array, are the residue amplifier, the two comparators and the row of kit gates.

Two vertical Metal3 trunks run beside the centre column. Every block reaches them on short stubs from its port
edge: Metal2 from the centre column and Metal4 from the halves, so that the stubs of the two sides never meet.
Nets that both trunks carry cross on Metal2 in a corridor between the amplifier and the array. The top plates
(TPP, TPN) run between a VSS and a VDD line on their trunks and go straight from the array to the amplifier
inputs, and each amplifier output leaves towards its own half, so that both sides see the same wiring.

| block | size (um) | content |
|---|---|---|
| stage1 | 214.4 x 180.8 | the whole slice, 38,769 um2 |
| caparray | 87.7 x 58.5 | 10 x 6 units of 6.53 um at 8 um pitch, outer ring of dummies |
| ota | 82.2 x 59.7 | three two-row cells with the five MIM capacitors over them |
| cmp (each) | 46.8 x 19.6 | |
| boot_in, boot_fl, boot_cal, boot_dac | 38.8 x 37.4 to 30.6 x 25.4 | boot capacitor over the devices |
| sw_p, sw_n | 41.4 x 29.9, 38.1 x 28.9 | sampling and sub-DAC switches, XSZ in sw_p |
| logic | 42.5 x 16.4 | the three MDAC gates and the decode, beside the lower comparator |

## Devices and matching

- Every transistor is one kit PCell with its schematic w, l and ng. Its gate is strapped on a poly bar towards
  the routing channel, its even strips on Metal1 below and its odd strips on Metal2 across the middle.
- Each side's Cs halves, Cz and Cf are 16 units in a 4 x 4 block, placed point-symmetric about the block centre
  (Cz shares its pair with one Cf unit). The N block mirrors the P block. The 28 dummies have both plates on VSS,
  so LVS drops them, and the two ring places below the centre of the array are left open for the top-plate exits.
- The OTA input pair is four devices of six fingers in the order P1 P2 P2 P1. The loads are a cross-coupled quad
  over two rows. XMPT is split into parallel devices of 27, 36, 36 and 49 fingers. Channel tracks and bus lines
  are ordered so that CMC lies between the two outputs, and RB between AP and AN.
- The four NMOS of each bootstrap whose body is BOT sit in an isolbox with a ring of contacts at VDD and a ptap
  at BOT inside. XMPT and XMPG sit in their own n-well at TOP.

## Schematic changes

LVS refuses ideal elements, and signoff refuses an isolbox in a schematic that Magic extracts ("Magic can't
extract the isolbox of trial: name the project's own netlist as its 'extracted'"). Stage 1 is therefore the
same devices without either.

- `bootsw` is now `bootsw_core` (the devices, with BOT as a port) plus its isolbox, so bias, flash2 and the
  benches use it as before. The bench probes inside it moved one level down (`x1.x1.top`, `xb40.x1.clkb`).
- `mdac` is now `mdac_core` (the devices, with the bottom plates and the eight bootstrap wells as ports) plus
  the estimated wire loads and the eight isolboxes. Stages 2 and 3 use `mdac` through `stage` as before.
- `spice/stage1_drawn.spice` is the netlist that LVS compares (`signoff/stage1.toml`): `stage1` instantiates
  `stage1_core`, which holds `mdac_core`, `ota`, two `cmp` and `decode`. The inner level keeps the probe paths
  (`xs1.x1.xa.cmc`). `spice/stage1.spice`, which the converter's benches simulate until they take the extracted
  netlist, is still the stage cell with the estimated loads and the wells.

No device size changed. The capacitors stay single devices in the schematic because LVS merges the parallel
units by area. The isolbox diodes of the eight stage-1 bootstraps are missing from the drawn netlist and the
extracted one, since Magic does not extract them. They load BOT by about 1% of Cboot.

## Results

| check | command | result |
|---|---|---|
| LVS, stage1 | `signoff run signoff/stage1.toml --only lvs` | PASS, 272 devices and 131 nets, "Circuits match uniquely" |
| DRC, stage1 | `signoff run signoff/stage1.toml --only drc` | PASS, no violation (density and antenna rules not run) |
| leaves | `signoff run` on a development configuration of the leaf cells (not kept), `--only drc,lvs` | cmp, boot_in, ota, caparray and logic pass both |
| settle, schematic, tt | `signoff sim signoff/crest_pipe.toml settle --corner tt` | 7.08 ns (7.44 ns before the change, with the estimated loads) |
| settle, extracted stage 1, tt | `signoff sim` of a development configuration with stage 1's layout key, `settle --corner tt` | 13.1 ns (conversion 6) and 5.18 ns (conversion 8), residues +0.38579 and -0.38704 V |

## Open points

- The extracted conversion 8 settles faster than the schematic, but conversion 6 misses the 10 ns row. It has
  settled to 0.02% by 10 ns, and then the bench steps the input by 0.78 V (at 11.5 ns of the stretched
  amplification). The drawn input switch couples its input to the Cf bottom plate by about 4 fF on each side
  (2.7 fF of it inside the interdigitated 18 um switch), against almost none in the schematic, and the kick
  stays above 0.1% until 13.1 ns. Tracks of the bootstrap cell put BOT (at VSS while the switch is open)
  between IN and OUT, which halved the wiring part.
- The top plates carry about 77 fF each of wiring and plate edge against the 10 fF that was estimated, most of
  it to VSS, the other top plate and the bottom plates inside the array.
- The slice is 214.4 x 180.8 um against the 200 x 150 um target. The trunks take about 20 um on each side and
  the comparators stack in the centre column.

In `signoff run signoff/stage1.toml` (2026-12-21) the extracted stage 1 settles in 13.1 and 4.6 ns at tt,
12.3 and 12.6 ns at ss_hot, 12.1 and 11.0 ns at ss_cold and 13.4 and 6.6 ns at ff_cold (conversions 6 and 8).
Conversion 8 sees no input step in its amplify phase and still misses at ss, so the top-plate wiring costs
settling time at every corner, not only the coupling of the input step. Shorter top-plate runs, or more
OTA bandwidth for the extra load, come next.
