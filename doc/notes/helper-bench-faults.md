# Faults met while the blocks were first simulated

Short record of faults found in the first simulations of the blocks, each with its fix.

- PSP model width: one finger wider than 10 um gets the wrong threshold (0.66 V against 0.39 V for a 60 um PMOS). Every device now keeps its fingers at 5 um or less.
- Bias sinks: 2u/2u sinks at low overdrive moved the OTA currents by 12% over corners. 1u/4u units at high overdrive keep them within 3%.
- Floating bootstrap nodes broke the DC solution of the OTA benches, and in `cmfb_start` the failed solution fell back to a transient one that ignored `.ic`. `rshunt=1e12` and `.nodeset` fixed both.
- Bench checks: an `if` on a vector that does not exist counts as false, so early checks passed failures. Each check now sets a flag only on success.
- Output common mode 30 to 50 mV high: bootstraps taking VBN as their input pulled VBN down at every edge, and the CMC switch injected charge. The bootstraps now take VCM, and a half-size dummy takes back the injected charge.
- CMFB start from VSS took 690 ns because the refresh capacitor shared its charge into 1 pF of load gates. A refresh capacitor of three times Cc brought it under 440 ns.
- Bootstrap stress: the bottom plate dipped to -0.48 V at turn-on, and the gate-discharge stack saw 1.67 V at turn-off. A three-inverter clock chain now holds the bottom plate at VSS until the gate has charged, grounds it slowly at turn-off and starts the discharge late. The worst transient left is 1.38 V at ff_cold (above the 1.32 V supply for tens of picoseconds), and 1.24 V steady at ss_cold.
- Bootstrap flatness: at minimum length the on-resistance spread 20% over 0.35 to 0.85 V at ss_cold, from body effect. A 0.4 um switch brings it to 12.5%, still above the 10% budget. Only a switch body tied to its input would meet it, which needs an isolated p-well.
- A time step of 20 ps in the `tran` line also capped the simulator's step. Benches now use 100 ps.
