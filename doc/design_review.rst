Design review
=============

The plan was reviewed before design work by readers who had only the specification, the limits and the
plan, working concrete cases through it. A second set of cases came from a later reading of the plan and
the specification. Each finding below gives the failing case, its severity, the fix and the test or run
that covers it now. "Not built yet" means the part that would carry the test is on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A coarse, noiseless back end leaves a fixed quantisation error on every calibration level:
       about 0.4% on stage-1 alpha1, and stage 7 read through the 2-bit flash alone lands at 1.00 or
       0.67 against 1.07.
     - The flash thresholds step through eight positions Vref/16 apart during calibration and the
       engine adds the known shift back.
     - The ladder carries the shift array (``spice/ladder.spice``), set by CAL_SHIFT. The engine bench
       that prints every stage's error with the shift on and off is not built yet.
   * - R2
     - high
     - At ss, 1.08 V, -40 C no transmission gate conducts at 0.6 V, so stage 2 cannot sample a residue
       near zero and the CMFB cannot refresh.
     - Every switch between about 0.35 and 0.85 V is bootstrapped; plain NMOS only near VSS, plain PMOS
       only near VDD; D = 0 by split Cs halves.
     - ``benches/switch_ron.sp`` (a recorded run at ss_cold). The sub-DAC switches at VREFN (0.4 V) and
       VREFP (0.8 V) are plain NMOS and PMOS sized by that run, see below. ``settle`` and ``adc_ramp``
       run at ss_cold.
   * - R3
     - high
     - With the ladder off outside calibration the first conversions after CAL_EN falls see zero
       thresholds; in calibration step 1 a level equal to stage k+1's threshold is decided late.
     - The ladder stays on and only its switch array is gated; the threshold taps are decoupled; stage
       k+1's decision is forced in step 1; an undecided comparator is covered by the redundancy.
     - ``ladder_check`` (own row ``threshold_taps``, 1 mV) reads the taps through calibration and after
       CAL_EN falls; the row is not met (see ``signoff/pending``). ``adc_ramp`` drops CAL_EN before its
       ramp and converts right from its first sample, but its own tap figure falls among start-up
       transients and is not used. The forced decision of step 1 is not built yet.
   * - R4
     - high
     - Step 3 reused step 2's offset, whose sign is opposite there, so g absorbed twice the residue
       offset; positive levels alone make alpha1, alpha3 and the offset collinear.
     - Steps 2 and 3 each fit their own offset (c1, c2), and levels are applied in both signs.
     - ``tools/pipeline.py`` fits c1 and c2 separately from ten levels of both signs;
       ``tests/test_pipeline.py`` plants a residue offset and checks g exactly. The engine bench with
       planted offsets is not built yet.
   * - R5
     - medium
     - With Cs = 9/8 Cf the residue is lopsided about each threshold, so redundancy and the largest
       calibration level run out above g = 2.03.
     - g held to 1.97 to 2.03; comparator offset designed to 10 mV sigma; OTA linear to 0.21 V a side.
     - ``cmp_offset`` (30 seeds) and ``ota_loop`` (DC gain window) at every corner. The model case with
       thresholds moved 80 mV is not built yet.
   * - R6
     - high
     - The OTA's Cgd acts as part of Cf, so g built from the capacitor ratio alone is 0.8 to 2% high,
       and the gain window needs the OTA gain bounded from above.
     - Cs/Cf re-centred with Cgd counted; DC gain inside one 6 dB window; stage parameters from a
       transfer of each stage cell.
     - ``ota_loop`` prints DC gain at every corner; ``adc_ramp`` prints g of each stage cell from its
       own self-measurement. ``g_agree`` waits for the model.
   * - R7
     - medium
     - The real stage-1 load at ss is about 1.0 pF at beta 0.42, leaving no settling margin at 1.7 mS.
     - Stage-1 gm of 2.0 mS or more at ss_hot; settle timed from the P2 edge.
     - ``settle`` at every corner, stage 1 loaded by stage 2, measured from the P2 edge.
   * - R8
     - medium
     - The whole-converter run also had to start up and fit, which doubles its CPU time.
     - The ramp starts from an initialised state; fits run on stage cells in transients of their own;
       CPU per simulated microsecond is measured first.
     - ``adc_ramp`` prints the CPU time of its fits and of its ramp, and the README records them and
       CI's wall time. A 100 ns run of the whole converter measured 2.4 CPU-seconds per simulated
       nanosecond at tt, so the ramp costs about 2.3 CPU-hours a corner, about five times the plan's
       budget; it runs from ``long/ramp.toml`` outside CI (``doc/notes/whole-converter-cpu.md``).
   * - R9
     - medium
     - 1024 conversions a phase with positive levels leave about 0.14% on alpha1 and up to 8% on alpha3.
     - About 2,500 conversions for step 2 of stages 1 and 2, both signs, two gears, 8 guard bits.
     - Not built yet (the engine).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - A comparator that resolves after P2 rises leaves the sub-DAC and the raw decision at different
       values, an error of about alpha1 Vref/g.
     - D1 to D7 leave the stage from the same nodes that drive the sub-DAC (the comparator's SR latch
       through the decode), so both always carry the same decision.
     - ``spice/decode.spice``. A bench with a comparator resolving after P2 rises is not built yet;
       the forced decisions of step 1 are not built yet.
   * - 2
     - high
     - The engine changes CAL_LEVEL once a cycle, so every second stage sees one level while sampling
       and another while amplifying.
     - The ladder registers CAL_EN, CAL_LEVEL and CAL_SHIFT on LCLK, which the top level takes from
       the sampling phase of whichever stage samples the level (``spice/calctl.spice``).
     - ``adc_ramp`` fits each stage cell with levels changed between phases and registered this way,
       stage 2 (even) included. The engine's timing against it waits for the engine.
   * - 3
     - medium
     - Rounding the corrected value to a 9-bit word adds 0.45 mV rms and takes SNDR to 51 dB.
     - DOUT is a saturating 11-bit word with two bits below the 9-bit LSB.
     - ``tools/pipeline.py`` (``dout``) and its tests; ``adc_ramp`` judges the ramp on that word. The
       SNDR and SFDR rows on DOUT wait for the model.
   * - 4
     - high
     - The shifted flash clips the largest levels of stages 5 to 7, so their ratio reads 1.00 whatever
       alpha1 is.
     - Stages 5 to 7 use only levels whose direct and residue readings stay inside the shifted flash
       range.
     - Not built yet (the engine); the rule is on the pending list with the engine.

Deviations from the plan
------------------------

Each of these was made to keep the whole-converter transient within reach (about 2.3 CPU-hours a corner
as built, against the plan's 25 CPU-minutes) or because a run showed the plan's form unworkable.

- The sub-DAC switches to VREFN (0.4 V) and VREFP (0.8 V) are plain NMOS and PMOS. Their levels are fixed,
  so bootstrapping would only buy conduction, and at ss_cold a 16 um NMOS and a 24 um PMOS measured 285
  and 270 ohm, inside the budget of ten time constants of a stage-1 half array in 1 ns. Eight boosters a
  stage are saved, which the whole-converter run needs.
- The OTAs' CMFB switches all sit within 0.1 V of VCM, so two bootstraps in the bias block (VCM in P1 and
  in P2) drive the CMFB switches of all seven OTAs, instead of two in each.
- The decode has no latch of its own. The comparators' SR latches hold each decision from the fall of PSE
  until the next one, which covers the whole amplify phase, and D1 to D7 are buffered from the same nodes
  that drive the sub-DAC. An undecided comparator keeps its previous decision rather than reading as 0;
  either is a decision near that comparator's threshold, which the redundancy covers.
- The ladder's calibration levels and shifted flash references come from R-2R DACs between VREFN and
  VREFP with their switches at the references, instead of a boosted switch array on the string. The
  32-segment string stays on and gives the threshold taps. The ladder draws 0.61 mA instead of 0.1 mA.
- VCMI tracks the supply (0.36 V at ss_cold, 0.55 V at tt, 0.70 V at ff_cold) so that every OTA tail keeps
  0.105 V of headroom; a fixed 0.3 V starved the tail at ss_cold. The top-plate switches stay plain NMOS,
  whose gate drive is then the same at every corner.
- The whole-converter ramp (rows ``ramp_typical``, ``ramp``, ``power``) runs from ``long/ramp.toml`` outside
  CI, in eight parallel chunks of 16 conversions, and its rows stay pending in CI.
