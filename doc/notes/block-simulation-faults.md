# Faults met while the blocks were first simulated

Short record of faults found in the first simulations of the blocks, each with its fix.

- PSP model width: one finger wider than 10 um gets the wrong threshold (0.66 V against 0.39 V for a 60 um PMOS). Every device now keeps its fingers at 5 um or less.
- Bias sinks: 2u/2u sinks at low overdrive moved the OTA currents by 12% over corners. 1u/4u units at high overdrive keep them within 3%.
- Floating bootstrap nodes broke the DC solution of the OTA benches, and in `cmfb_start` the failed solution fell back to a transient one that ignored `.ic`. `rshunt=1e12` and `.nodeset` fixed both.
- Bench checks: an `if` on a vector that does not exist counts as false, so early checks passed failures. Each check now sets a flag only on success.
- Output common mode 30 to 50 mV high: bootstraps taking VBN as their input pulled VBN down at every edge, and the CMC switch injected charge. The bootstraps now take VCM, and a half-size dummy takes back the injected charge.
- CMFB start from VSS took 690 ns because the refresh capacitor shared its charge into 1 pF of load gates. A refresh capacitor of three times Cc brought it under 440 ns.
- Bootstrap stress: the bottom plate dipped to -0.48 V at turn-on, and the gate-discharge stack saw 1.67 V at turn-off. A three-inverter clock chain fixed most of it, at 19 MOS a switch. The whole converter then held 69 of them (1,311 MOS), so the switch was redrawn with 10 MOS (`spice/bootsw.spice`): one clock inverter, the gate discharged into the bottom plate rather than VSS, and P pulled only to the bottom plate. Two sequencing races remain, BOT released before G has charged at turn-on and BOT falling ahead of G at turn-off, and leave 1.41 V across one device at ff_cold (`make ron`, 2026-12-21) and about 1.27 V at tt in a development run. A device that sequences CLKB after G is the next step.
- Bootstrap flatness: at minimum length the on-resistance spread 20% over 0.35 to 0.85 V at ss_cold, from body effect, and 12.5% at 0.4 um. The kit offers an isolated p-well for sg13_lv_nmos (the `isolbox` device and its PCell), so the switch and the three NMOS on the bottom plate now sit in one, with the well on the bottom plate. The spread is 0.98% for the 24 um switch and 1.4% for the 2 um one (`make ron`). Plain decks that include the switch need `.lib cornerDIO.lib` for the well's model.
- A time step of 20 ps in the `tran` line also capped the simulator's step. Benches now use 100 ps.
- Isolated p-well at ff_cold: in the first CI run of the whole converter, one ramp chunk at ff_cold stopped at 5.2 ns with "timestep too small" in the well diode of the bias block's shared bootstrap (`xbi.xbg1.xiso`), while the other chunk at the same corner ran. The kit's isolbox model is made for reverse bias only, and the start from preset nodes briefly forward-biases it. Fixed: the bias block's two gate boosters switch a constant VCM and need no flatness, so they are now a `gateboost` of their own in `spice/bias.spice`, the bootstrap without its idle switch and with its NMOS on the substrate. A six-conversion ramp at ff_cold (`signoff sim ... adc_ramp --corner ff_cold` with the chunks cut to two conversions, 2026-12-21) then stopped at 5.17 ns as before without the change and ran past 115 ns with it; that run was then killed by mistake, so no figure of it was read. The full ramp at ff_cold is in the CI run.
