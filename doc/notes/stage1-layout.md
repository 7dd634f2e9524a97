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

The top plates (TPP, TPN) leave the array through the two open ring places below its centre. The two top-plate
switches sit in the same places, between the exits, with their drains right under them, so each top plate
reaches only its switch drain and the amplifier. From the exit it runs down on Metal3, across the corridor, and
into the amplifier's channel in the gap between the input pair and its bias devices, where it lands on the
pair's gate track. The switches take their gate (PSE), source (VCMI) and tap (VSS) on Metal2 from the left
trunk below the array.

Two vertical Metal3 trunks run beside the centre column. Every block reaches them on short stubs from its port
edge: Metal2 from the centre column and Metal4 from the halves, so that the stubs of the two sides never meet.
Nets that both trunks carry cross on Metal2 in a corridor between the amplifier and the array. Each trunk
starts from the centre with VSS, then the amplifier output and the Cf bottom plate of its half side by side
between empty tracks, then the input of the other half (see below), the bottom plates, the gates and the
controls. The inputs and the levels come last, so that no input runs beside an output or a bottom plate.

The comparators' latch outputs are 1 um devices, so they never go onto a trunk. The lower comparator's outputs
drop on Metal4 in the gap beside the gates, and the upper comparator's outputs come down on Metal4 over the
gates, each onto its own input track.

| block | size (um) | content |
|---|---|---|
| stage1 | 208.7 x 172.6 | the whole slice, 36,030 um2 |
| caparray | 87.7 x 58.5 | 10 x 6 units of 6.53 um at 8 um pitch, outer ring of dummies, two ring places open for the top-plate exits and switches |
| ota | 82.2 x 58.8 | three two-row cells with the five MIM capacitors over them |
| cmp (each) | 46.9 x 19.6 | outputs at the right edge, towards the gates |
| boot_in, boot_fl, boot_cal, boot_dac | 38.7 x 37.4 to 30.6 x 25.4 | boot capacitor over the devices |
| sw_p, sw_n | 37.6 x 28.4, 34.3 x 28.4 | sampling and sub-DAC switches, XSZ in sw_p |
| logic | 42.5 x 16.4 | the three MDAC gates and the decode, beside the lower comparator |

## Devices and matching

- Every transistor is one kit PCell with its schematic w, l and ng. Its gate is strapped on a poly bar towards
  the routing channel, its even strips on Metal1 below and its odd strips on Metal2 across the middle.
- Each side's Cs halves, Cz and Cf are 16 units in a 4 x 4 block, placed point-symmetric about the block centre
  (Cz shares its pair with one Cf unit). The N block mirrors the P block. The 28 dummies have both plates on VSS,
  so LVS drops them. Each unit's bottom plate goes down on its own Metal4 track, 1 um from the next, to a
  Metal3 bus below the array, and the Cf bus is the one nearest the array.
- The OTA input pair is four devices of six fingers in the order P1 P2 P2 P1. The loads are a cross-coupled quad
  over two rows. XMPT is split into parallel devices of 27, 36, 36 and 49 fingers. Channel tracks and bus lines
  are ordered so that CMC lies between the two outputs, and RB between AP and AN. The two CMFB capacitors on
  the outputs sit nearest the bus, because their Metal5 runs to it load the outputs.
- The four NMOS of each bootstrap whose body is BOT sit in an isolbox with a ring of contacts at VDD and a ptap
  at BOT inside. XMPT and XMPG sit in their own n-well at TOP. OUT has BOT on one side and an empty track on
  the other.
- In the switch cells the held gates (GI, GC, GD) lie between the input track and the level track.

## Input coupling onto the Cf bottom plate

While the stage amplifies, the open input switch still couples its input to the Cf bottom plate, which is on
the amplifier output. The drawn 18 um switch and its cell give 3.1 fF on each side, 2.4 to 2.7 fF of it inside
the device and its two risers, against almost none in the schematic. An input step of 0.39 V a side then puts
about 1.2 fC onto each output, which the settle bench shows as a kick late in the stretched amplify phase.

We take back the differential part in the trunks. Each trunk runs the other half's input two empty tracks from
its Cf bottom plate, over the same length on both sides, which couples 2.9 fF from VINN to BCFP and from VINP
to BCFN. A differential input step then moves each bottom plate by the difference of two nearly equal
couplings. The right trunk's VINP line runs as far down as the left trunk's VINN line for this reason alone.
The cancellation rests on the extracted values, and a common-mode input step is not cancelled.

## Where the capacitance sits

Figures are from the Magic extraction of the whole slice (capacitance only), before and after the changes
above. The top plates also carry about 15 fF of plate edge to their own bottom plates, which belongs to the
capacitors.

| net | before (fF) | after (fF) | main couplings after (fF) |
|---|---|---|---|
| TPP, TPN | 77.1, 76.8 | 43.7, 46.7 | VSS 11, own bottom plates 15, TAIL 6 to 7, other top plate 4.6, IB or VDD 3 to 4 |
| VOUTP, VOUTN | 100.4, 106.1 | 83.2, 90.9 | CMC 22 to 23, TAIL 10 to 15, VSS 10 to 15, BCF 10 |
| BCFP, BCFN | 143.9, 144.6 | 120.1, 120.3 | VSS 27, BSA 23, BSB 20, VOUT 10, VIN 3.1, other input 2.9 |
| CLP, CLN, CHP, CHN | 99 to 134 | 19 to 23 | the other output of the same comparator 7.5 to 7.8 |

Before the changes the top plates went to the top-plate switches in the switch cells, up the trunks beside
VSS and VDD and across the switch cells beside BZ and PSE, and to the amplifier round its bus at the port
edge. The comparator outputs went up the left trunk, across the corridor and down the right trunk to the
gates, each beside the others. Of the output load, about 60 fF a side is still inside the amplifier: its
output tracks and buses lie beside CMC and TAIL over the whole cell.

We found what costs settling by taking groups of extracted capacitances out of the netlist at ss_hot. Before
the changes, conversion 8 settled in 12.6 ns with every capacitance, 11.5 ns without those of the top plates,
outputs, Cf bottom plates and amplifier nodes, and 8.8 ns with only those. Without those of the decode lines
and PA it took 11.6 ns, and without those of the flip bootstrap 12.0 ns. The comparator outputs, rerouted
together with the top plates, took it to 8.1 ns. On the changed layout at tt, taking out only the input's
couplings onto the Cf bottom plates brought conversion 6 from 12.8 to 5.3 ns, which led to the cancellation
above.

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

`signoff run signoff/stage1.toml -j 2` on 2026-12-21, 11:28 to 11:43 UTC, at commit 44c1223:

| check | result |
|---|---|
| DRC, the kit's KLayout deck | PASS, no violation (density and antenna rules not run) |
| LVS against `spice/stage1_drawn.spice` | PASS, "Circuits match uniquely" |
| planted fault, VREFP and VREFN labels swapped | caught by LVS |
| area (row `stage1_area`, 30,000 um2) | 36,030 um2, 208.7 x 172.6 um (38,769 um2 before) |

The settle bench on the extracted stage 1 gives, in ns (row `stage1_settle`, 10 ns):

| corner | conversion 6 | conversion 8 | conversion 6 before | conversion 8 before |
|---|---|---|---|---|
| tt | 5.38 | 7.63 | 13.13 | 4.62 |
| ss_hot | 13.51 | 7.99 | 12.25 | 12.57 |
| ss_cold | 12.72 | 6.74 | 12.10 | 10.97 |
| ff_cold | 3.22 | 6.86 | 13.39 | 6.60 |

The residues at tt are +0.37864 and -0.37928 V. The leaf cells ota and boot_in pass DRC and LVS on their own
in a development configuration (not kept). The schematic of stage 1 without wire loads
(`signoff sim ... --schematic`) settles in 7.56 and 7.92 ns at ss_hot.

## Open points

- Conversion 6 misses at ss_hot (13.5 ns) and ss_cold (12.7 ns). The input step is no longer the cause: at
  ss_hot its kick now reaches only 0.06%. The residue approaches its final value with a slow tail, 0.13% at
  10 ns, falling by a factor of e in about 5 ns, while the output common mode still rises by 20 mV through the
  phase. The tail is there without any wiring: with every wiring capacitance of stage 1 taken out of the
  extracted netlist it is half as large, and conversion 6 settles in 6.65 ns. Taking out those of the
  sub-DAC side alone (Cs and Cz bottom plates, references, decode lines and PA) gives 9.3 ns. Taking out only
  the Cz plates' gives 13.0 ns, only the decode lines' and PA's 13.1 ns, and only those of the top plates,
  outputs, Cf bottom plates and amplifier nodes 13.3 ns. So most of it is the Cs bottom plates and the
  references. The Cs plates carry about 100 fF each against the 20 fF estimated, 28 fF of it between the
  two halves of Cs and 23 fF to the Cf plate. BZN carries 93 fF against BZP's 52 fF (5 fF estimated), because
  it crosses to XSZ in the P switch cell over the corridor and both trunks. Shorter bottom-plate runs, and XSZ
  next to the array between the Cz buses as done for the top-plate switches, come next. More OTA gain, which
  would shrink the tail itself, is a device change.
- The slice is 36,030 um2 against 30,000. The centre column sets the height with its two comparator rows,
  the amplifier, the corridor and the array, and each trunk takes about 21 um. The space right of the upper
  comparator, about 44 by 22 um, is empty.
- The cancellation of the input coupling rests on extracted values of about 3 fF, and a common-mode input
  step is not cancelled. Any change to the input switch, the bootstrap cell or the trunk order must be
  followed by a new look at the VIN to BCF couplings.
- About 60 fF of each output's load is inside the amplifier, where its output tracks and buses run beside
  CMC and TAIL through all three cells.
- The decode lines carry about 90 fF each, 37 fF of it to each neighbour in the trunks, the corridor and the
  switch cells.
