* Calibration controls for each stage from CAL_STAGE and CAL_PATH.
* CAL_PATH 0: the level drives the input of stage k+1 (the flash after stage 7).
* CAL_PATH 1: stage k samples zero and its sub-DAC takes the level.
* CAL_PATH 2: stage k samples the level and its sub-DAC takes it too.
* CAL_PATH 3: nothing is switched.
* LSEL picks the phase in which the ladder registers the level: the sampling
* phase of whichever stage samples it (0 for P1, 1 for P2).
.subckt calctl VDDD VSS CAL_EN S2 S1 S0 PT1 PT0
+ CALIN1 CALIN2 CALIN3 CALIN4 CALIN5 CALIN6 CALIN7 CALF
+ CALZ1 CALZ2 CALZ3 CALZ4 CALZ5 CALZ6 CALZ7
+ CALDAC1 CALDAC2 CALDAC3 CALDAC4 CALDAC5 CALDAC6 CALDAC7 LSEL

* INVERSES
XI2 S2B S2 VDDD VSS sg13g2_inv_1
XI1 S1B S1 VDDD VSS sg13g2_inv_1
XI0 S0B S0 VDDD VSS sg13g2_inv_1
XIP1 PT1B PT1 VDDD VSS sg13g2_inv_1
XIP0 PT0B PT0 VDDD VSS sg13g2_inv_1

* PATH
XPA PNEXT PT1B PT0B VDDD VSS sg13g2_and2_1
XPB PZERO PT1B PT0 VDDD VSS sg13g2_and2_1
XPC PBOTH PT1 PT0B VDDD VSS sg13g2_and2_1
XPD PDAC PT1 PT0 VDDD VSS sg13g2_xor2_1

* STAGE SELECT (CAL_STAGE 1 to 7; 0 selects none)
XK1 K1 S2B S1B S0 VDDD VSS sg13g2_and3_1
XK2 K2 S2B S1 S0B VDDD VSS sg13g2_and3_1
XK3 K3 S2B S1 S0 VDDD VSS sg13g2_and3_1
XK4 K4 S2 S1B S0B VDDD VSS sg13g2_and3_1
XK5 K5 S2 S1B S0 VDDD VSS sg13g2_and3_1
XK6 K6 S2 S1 S0B VDDD VSS sg13g2_and3_1
XK7 K7 S2 S1 S0 VDDD VSS sg13g2_and3_1
XE1 EZ CAL_EN PZERO VDDD VSS sg13g2_and2_1
XE2 EB CAL_EN PBOTH VDDD VSS sg13g2_and2_1
XE3 EN CAL_EN PNEXT VDDD VSS sg13g2_and2_1
XE4 ED CAL_EN PDAC VDDD VSS sg13g2_and2_1

* ZERO AND SUB-DAC
XZ1 CALZ1 K1 EZ VDDD VSS sg13g2_and2_1
XZ2 CALZ2 K2 EZ VDDD VSS sg13g2_and2_1
XZ3 CALZ3 K3 EZ VDDD VSS sg13g2_and2_1
XZ4 CALZ4 K4 EZ VDDD VSS sg13g2_and2_1
XZ5 CALZ5 K5 EZ VDDD VSS sg13g2_and2_1
XZ6 CALZ6 K6 EZ VDDD VSS sg13g2_and2_1
XZ7 CALZ7 K7 EZ VDDD VSS sg13g2_and2_1
XD1 CALDAC1 K1 ED VDDD VSS sg13g2_and2_1
XD2 CALDAC2 K2 ED VDDD VSS sg13g2_and2_1
XD3 CALDAC3 K3 ED VDDD VSS sg13g2_and2_1
XD4 CALDAC4 K4 ED VDDD VSS sg13g2_and2_1
XD5 CALDAC5 K5 ED VDDD VSS sg13g2_and2_1
XD6 CALDAC6 K6 ED VDDD VSS sg13g2_and2_1
XD7 CALDAC7 K7 ED VDDD VSS sg13g2_and2_1

* INPUT: OWN LEVEL OR THE LEVEL FOR THE STAGE BEFORE
XB1 CALIN1 K1 EB VDDD VSS sg13g2_and2_1
XN2 CALIN2B K2 EB K1 EN VDDD VSS sg13g2_a22oi_1
XNI2 CALIN2 CALIN2B VDDD VSS sg13g2_inv_1
XN3 CALIN3B K3 EB K2 EN VDDD VSS sg13g2_a22oi_1
XNI3 CALIN3 CALIN3B VDDD VSS sg13g2_inv_1
XN4 CALIN4B K4 EB K3 EN VDDD VSS sg13g2_a22oi_1
XNI4 CALIN4 CALIN4B VDDD VSS sg13g2_inv_1
XN5 CALIN5B K5 EB K4 EN VDDD VSS sg13g2_a22oi_1
XNI5 CALIN5 CALIN5B VDDD VSS sg13g2_inv_1
XN6 CALIN6B K6 EB K5 EN VDDD VSS sg13g2_a22oi_1
XNI6 CALIN6 CALIN6B VDDD VSS sg13g2_inv_1
XN7 CALIN7B K7 EB K6 EN VDDD VSS sg13g2_a22oi_1
XNI7 CALIN7 CALIN7B VDDD VSS sg13g2_inv_1
XNF CALF K7 EN VDDD VSS sg13g2_and2_1

* LADDER PHASE
XL1 PANY PT1 PT0 VDDD VSS sg13g2_or2_1
XL2 LSEL S0 PANY VDDD VSS sg13g2_xor2_1

.ends calctl
