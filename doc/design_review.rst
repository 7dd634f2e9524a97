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
     - The ladder carries the shift array (``spice/ladder.spice``), set by CAL_SHIFT, and the engine adds
       each shift back (``rtl/crest_correct.sv``). The engine bench (``tools/engine_bench.py``) prints
       every stage's alpha1, g and alpha3 error with the shift on (twenty seeds) and off (case
       ``no_shift``), with the model's noise on and off (``no_noise``), and the model's SNDR with the
       engine's own coefficients in every case. The shift alone leaves stages 3 to 7 short of 0.1%
       (``doc/notes/engine-accuracy.md``).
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
     - ``ladder_check`` (own row ``threshold_taps``, 1 mV) reads the taps at every decision while the
       codes change and after calibration ends; the row is met at every corner (0.030 mV or less,
       ``signoff sim ... ladder_check`` at the four corners, 2026-12-21). ``adc_ramp`` returns the ladder to its idle code in its first conversion,
       converts from its third, and prints the taps' move at its decisions (``tap_step_mv``). In step 1
       the engine asserts CAL_FORCE with a valid decision on CAL_FD (0 for levels up to 4/16, the level's
       sign above), which the model obeys; the macro's decode takes no force input yet
       (``signoff/pending``, ``forced_decision``).
   * - R4
     - high
     - Step 3 reused step 2's offset, whose sign is opposite there, so g absorbed twice the residue
       offset; positive levels alone make alpha1, alpha3 and the offset collinear.
     - Steps 2 and 3 each fit their own offset (c1, c2), and levels are applied in both signs.
     - ``tools/pipeline.py`` fits c1 and c2 separately from ten levels of both signs;
       ``tests/test_pipeline.py`` plants a residue offset and checks g exactly. The engine estimates
       c1 and c2 in their own accumulators; the engine bench's case ``offsets`` plants 5 mV of residue
       offset and 3 mV at the input of stages 1 and 2 and is judged with the seeds.
   * - R5
     - medium
     - With Cs = 9/8 Cf the residue is lopsided about each threshold, so redundancy and the largest
       calibration level run out above g = 2.03.
     - g held to 1.97 to 2.03; comparator offset designed to 10 mV sigma; OTA linear to 0.21 V a side.
       Cs is Cf plus a D = 0 part Cz, so alpha1 stays at g/2 (F1 below).
     - ``cmp_offset`` (30 seeds) and ``ota_loop`` at every corner; ``adc_ramp`` prints g and alpha1 of
       every stage cell and the largest residue of the fit (``fit_residue_max_vref``) at every corner.
       The engine bench's cases ``thresholds_early`` and ``thresholds_late`` move both stage-1
       thresholds of the model 80 mV and convert a ramp with the true coefficients: no error above the
       nominal case's and every residue inside plus or minus Vref.
   * - R6
     - high
     - The OTA's Cgd acts as part of Cf, so g built from the capacitor ratio alone is 0.8 to 2% high,
       and the gain window needs the OTA gain bounded from above.
     - Cs/Cf re-centred with Cgd counted; DC gain inside one 6 dB window; stage parameters from a
       transfer of each stage cell.
     - ``ota_loop`` prints DC gain at every corner (24.7 to 27.7 dB, outside the window, listed);
       ``adc_ramp`` prints g of each stage cell from its own self-measurement at every corner. The
       model bench fits each stage's quasi-static transfer on the same netlist and compares stage 1's g
       with a full-speed self-measurement (row ``g_agree``) at every corner.
   * - R7
     - medium
     - The real stage-1 load at ss is about 1.0 pF at beta 0.42, leaving no settling margin at 1.7 mS.
     - Stage-1 gm of 2.0 mS or more at ss_hot; settle timed from the P2 edge.
     - ``settle`` at every corner, stage 1 loaded by stage 2, measured from the P2 edge. It takes 0.975 Vref
       and reads its final value about 1.5 periods into a stretched amplify phase, so it misses the slow
       tail that fails the schematic at ss_cold for a full-scale input (``stage1_settle``, pending).
   * - R8
     - medium
     - The whole-converter run also had to start up and fit, which doubles its CPU time.
     - The ramp starts from an initialised state; fits run on stage cells in transients of their own;
       CPU per simulated microsecond is measured first.
     - ``adc_ramp`` runs in CI at every corner and prints the CPU time of its fits and of its ramp;
       ``tests/test_device_count.py`` holds ``crest_adc`` to 2,000 MOS; the README records the CPU
       times and CI's wall time (``doc/notes/whole-converter-cpu.md``).
   * - R9
     - medium
     - 1024 conversions a phase with positive levels leave about 0.14% on alpha1 and up to 8% on alpha3.
     - About 2,500 conversions for step 2 of stages 1 and 2, both signs, two gears, 8 guard bits.
     - The engine: 2,304 conversions in step 2 of stages 1 and 2, levels of both signs, a coarse and a
       fine gear, Q16 coefficients with Q24 accumulators. The engine bench runs twenty seeds and prints
       the worst alpha1, g and alpha3 errors and the conversion count (14,854), and the case
       ``coarse_only`` without the fine gear.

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
     - ``spice/decode.spice``. A bench with a comparator resolving after P2 rises is not built yet
       (``signoff/pending``, ``late_decision_bench``).
   * - 2
     - high
     - The engine changes CAL_LEVEL once a cycle, so every second stage sees one level while sampling
       and another while amplifying.
     - The level and its selects move to the engine, which changes them 1 ns after the clock edge that
       starts the sampling phase of the stage that takes them (the ladder's registers went with the
       device budget). In step 2 the level changes once more, at the start of the amplify phase,
       because the stage then samples the idle code as its zero input.
     - ``adc_ramp`` fits each stage cell, stage 2 (even) included, with its level changed this way
       from a ladder of its own. The engine drives every CAL line from a pair of flip-flops, one on each
       clock edge, so a line changes at the start of the phase that takes it; the model reads each line
       1 ns after the edge, at the instant where the stage uses it, and the ladder's level settles there
       with the hold measured on the transistors. Every stage, the even ones included, calibrates in the
       engine bench.
   * - 3
     - medium
     - Rounding the corrected value to a 9-bit word adds 0.45 mV rms and takes SNDR to 51 dB.
     - DOUT is a saturating 11-bit word with two bits below the 9-bit LSB.
     - ``tools/pipeline.py`` (``dout``, ``engine_words``) and their tests; ``adc_ramp`` judges the
       ramp on that word and corrects it once more through the engine's RTL (``rtl_word_mismatches``),
       and ``tests/test_engine_words.py`` holds the RTL to ``tools/`` word for word. The model's SNDR
       and SFDR rows are judged on the engine's DOUT.
   * - 4
     - high
     - The shifted flash clips the largest levels of stages 5 to 7, so their ratio reads 1.00 whatever
       alpha1 is.
     - Stages 5 to 7 use only levels whose direct and residue readings stay inside the shifted flash
       range.
     - ``rtl/crest_sequencer.sv`` calibrates stages 5 and 6 with the levels 1, 4, 8 and 12 and stage 7
       with 1, 4 and 8; every stage reads through the model's flash with its shifts in the engine
       bench.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - g was 1.83 because Cs/Cf stayed at 9/8, so the back end's step at the input was 1.9 LSB and the
       quantisation alone held SNDR near 49.5 dB; the OTA gain spread moves g by about 2.6%.
     - Cs/Cf re-centred: every capacitor samples the input, and Cs is Cf plus a part Cz that behaves as
       D = 0 in every conversion (its P and N plates are shorted while amplifying, by one NMOS on the
       CMFB's boosted gate), so alpha1 stays at g/2 whatever gamma1 is. Loop gain not raised.
     - ``adc_ramp`` prints g, alpha1 and alpha3 of every stage cell and the largest fit residue at
       every corner. The gain window stays listed (``ota_gain_window``).
   * - F2
     - high
     - The corrected ramp missed by 5.4 LSB: residue common mode falling along the pipeline, stage
       thresholds off by up to 221 mV, and the flash's bare comparator gates collapsing by 200 mV under
       their own kickback.
     - CMFB switches scaled with their capacitors (a replica of the input pair for VBN held the
       common mode better but slowed settling past 10 ns at ss_hot and was taken out); 250 fF on each
       flash input; reads of the bench taken from ngspice's own time points, not an interpolated grid;
       four warm-up conversions a chunk; at the slow corners each chunk starts at mid-scale and the
       fit takes the input that each conversion sampled (``doc/notes/ramp-miss.md``).
     - ``adc_ramp`` prints each stage's consistency with its own coefficients (``stage1_error_lsb`` to
       ``stage7_error_lsb``) and each residue's common mode at every corner; ``residue_cm`` (a plain
       deck) for the common-mode chain.
   * - F3
     - high
     - The ramp ran outside CI at 2.3 CPU-hours a corner, with 3,411 MOS.
     - Calibration decode and ladder registers moved to the engine; the zero-input path removed (the
       stage samples the ladder's idle code); a 10-MOS bootstrap; fits of all three cells in one
       run with a ladder each; two chunks of 64 with four warm-up conversions from a preset taken from
       the fit run at the same corner; a 400 ps step limit.
     - ``adc_ramp`` in ``signoff/blocks.toml`` at four corners, within 3.6 us of the whole
       converter and 0.57 us of stage cells; ``tests/test_device_count.py`` (1,926 MOS).
   * - F4
     - medium
     - The threshold taps moved 12.9 mV, and the level DACs' current moved VREFP - VREFN.
     - Most of the move was the bench reading unsettled tap filters; the rest (1.09 mV at tt) was the
       taps following an 8.7 mV move of Vref from the R-2R DACs' code-dependent current. The flash
       references now come from a closed resistor ring that draws 0.1 mA at every shift, and the level
       DACs' legs all meet at their outputs with balance resistors between them, so their current
       follows the level only. The taps hold within 0.030 mV and Vref within 0.17 mV.
     - ``ladder_check`` (row ``threshold_taps``, met at the four corners); ``adc_ramp`` prints the
       Vref difference between its fits and its ramp (``vref_shift_mv``).
   * - F5
     - medium
     - The planted fault costs 7 to 9 minutes of CI.
     - The slip is in the stage cell, and ``settle`` is the shortest bench that holds a stage in its
       amplify network; ``ota_loop`` and ``cmfb_start`` wire their own networks around the OTA and
       never see it. It stays aimed at ``settle``, regenerated for the new stage file.
     - ``[[fault]]`` in ``signoff/crest_pipe.toml``; a ``settle`` run at tt on a patched copy (README).
   * - F6
     - low
     - Clock gap 0.35 ns at ff_cold; bootstrap stress 1.38 V at ff_cold; switch flatness 12.5%.
     - The new bootstrap ties the switch body to its bottom plate in an isolated p-well: 1% flat.
       Its stress is 1.41 V at ff_cold and 1.27 V at tt. The gap is unchanged: kit-cell delays spread
       2.45 times over the corners against the 2.25 that its window allows. P2 gained a second driver
       for its edge at ss_hot.
     - ``make ron``; own rows ``clock_gap``, ``clock_edge`` and ``clock_latch`` (``clock_gap`` bench
       in the whole converter, every corner); ``signoff/pending`` (``bootsw_stress``, ``clock_gap``,
       ``clock_latch``).

Review of the second landing
----------------------------

Only the findings that concern the model and the engine are covered here; F7, F9's circuit repair and F10
belong to the circuit work and stay on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F8
     - high
     - The stage cells' g at ss_hot and the uncorrected cubic of stages 3 to 7 leave the SNDR row no
       margin, and no figure shows what the radix alone costs.
     - The model takes alpha3 of the stage-3 cell into stages 3 to 7, though the correction is linear
       there, and prints the quantisation-only SNDR of each corner's fitted g.
     - The model bench at every corner prints ``sndr_quant_db`` (ideal thresholds, no noise, no cubic)
       beside ``sndr_cal_db``, and the budget terms; the radix window stays listed (``radix_window``).
   * - F9
     - high
     - A model whose comparators sit at VCM would be about 6 dB better than the transistors at tt.
     - Every comparator's threshold, the flash's included, is searched in the whole converter with the
       input at the residue common mode that the stage cells deliver at that corner, with the
       comparators' own kickback and timing.
     - The model bench (``tools/model_blocks.py``, ``benches/model_stage_thresholds.sp``,
       ``benches/model_flash_thresholds.sp``) at every corner; the model at tt against ``make sine``
       through the transistor converter at tt (README). The thresholds themselves are the circuit's
       and stay open (``sndr``, ``residue_common_mode``).
   * - F11a
     - medium
     - The model bench, its circuit fault, the engine, the flow and the extracted stage 1 add about
       11,000 CPU-s to CI.
     - One CPU ledger in the architecture and CI's aim at 90 minutes on 8 cores.
     - The README's CPU table gives each bench's CPU time and CI's wall time; the model bench and the
       flow print their own.
   * - F11d
     - medium
     - Once stage 1 is simulated from its layout, a patch of the stage cell no longer reaches it.
     - Circuit faults aim at stage 2 or the stage-3 cell.
     - The model-moving circuit fault is not planted yet: the model rows that it would move are missed
       today (``signoff/pending``, ``fault_model_circuit``). The logic fault
       (``tests/faults/engine_g_sign.patch``, a sign slip in the g update) is caught by the engine bench.

Deviations from the plan
------------------------

Each of these was made to keep the whole-converter transient within its budget or because a run showed
the plan's form unworkable.

- The sub-DAC switches to VREFN (0.4 V) and VREFP (0.8 V) are plain NMOS and PMOS. Their levels are fixed,
  so bootstrapping would only buy conduction, and at ss_cold a 16 um NMOS and a 24 um PMOS measured 285
  and 270 ohm, inside the budget of ten time constants of a stage-1 half array in 1 ns.
- The OTAs' CMFB switches all sit within 0.1 V of VCM, so two bootstraps in the bias block (VCM in P1 and
  in P2) drive the CMFB switches of all seven OTAs, instead of two in each. The D = 0 part's short uses
  the same gate.
- The decode has no latch of its own. The comparators' SR latches hold each decision from the fall of PSE
  until the next one, which covers the whole amplify phase, and D1 to D7 are buffered from the same nodes
  that drive the sub-DAC. An undecided comparator keeps its previous decision rather than reading as 0;
  either is a decision near that comparator's threshold, which the redundancy covers.
- The ladder's calibration levels come from two 5-bit DACs between VREFN and VREFP with their switches
  at the references, and the shifted flash references from a switched 64-segment ring. The 32-segment
  string stays on and gives the threshold taps. The ladder draws 0.48 mA at tt instead of 0.1 mA.
- The macro takes per-stage calibration selects (CAL_IN1 to CAL_IN7, CAL_DAC1 to CAL_DAC7, CAL_FLASH)
  and the DAC codes (CAL_LEVEL[4:0], CAL_SHIFT[2:0]) from the engine instead of CAL_EN, CAL_STAGE,
  CAL_PATH and a 3-bit level index; the decoder and registers are the engine's.
- A stage has no zero-input switch. For step 2 it samples the ladder's idle code (VCALP = VCALN), and
  the level follows in the amplify phase.
- VCMI tracks the supply (0.36 V at ss_cold, 0.55 V at tt, 0.70 V at ff_cold) so that every OTA tail keeps
  0.105 V of headroom; a fixed 0.3 V starved the tail at ss_cold. The top-plate switches stay plain NMOS,
  whose gate drive is then the same at every corner.
- The bootstrapped switch's body is its bottom plate, in the kit's isolated p-well (``isolbox``).
- The bias block's two CMFB gate boosters have their NMOS on the substrate, not in an isolated well. They
  switch a constant VCM and need no flatness, and in the isolated well one of them stopped the
  whole-converter transient at ff_cold (``doc/notes/block-simulation-faults.md``).
- Stage 1 is drawn (``layout/stage1.py``) and checked against ``spice/stage1_drawn.spice``, the stage
  cell without its estimated wire loads and without the bootstrap wells, whose diodes Magic does not
  extract. The converter's benches still simulate ``spice/stage1.spice`` with the estimated loads, because
  the extracted stage 1 misses the settling row (``signoff/stage1.toml``, own row ``stage1_settle``).
