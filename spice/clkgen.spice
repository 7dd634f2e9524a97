* Two-phase non-overlapping clock with early phases and comparator latch clocks.
* P1E and P2E fall before P1 and P2. LC1 and LC2 rise where P1E and P2E fall.
.subckt clkgen VDDD VSS CLK P1 P1E P2 P2E LC1 LC2

* INPUT
XIN0 CKN CLK VDDD VSS sg13g2_inv_2
XIN1 CK CKN VDDD VSS sg13g2_inv_2

* CROSS-COUPLED GATING
* The gap is the feedback delay from a phase's late fall to the other phase's
* rise: one delay cell, the NOR and the OR.
* Every part of it is a gate delay, which stretches 2.45 times from ff_cold to
* ss_cold, more than the 0.4 to 0.9 ns window allows. A longer delay cell
* moves both ends up, so the gap is left at 0.34 ns at ff_cold, under the floor.
XN1 E1 CKN P2D VDDD VSS sg13g2_nor2_2
XN2 E2 CK P1D VDDD VSS sg13g2_nor2_2
XD1 P1D P1 VDDD VSS sg13g2_dlygate4sd1_1
XD2 P2D P2 VDDD VSS sg13g2_dlygate4sd1_1

* LATE FALL
* The full phases hold on after the early ones by one small delay.
XL1 E1D E1 VDDD VSS sg13g2_buf_1
XL2 E2D E2 VDDD VSS sg13g2_buf_1
XO1 F1 E1 E1D VDDD VSS sg13g2_or2_2
XO2 F2 E2 E2D VDDD VSS sg13g2_or2_2

* DRIVERS
XB1 P1 F1 VDDD VSS sg13g2_buf_16
XB2 P2 F2 VDDD VSS sg13g2_buf_16
* P2 carries the flash as well as the even stages, and its rise took 113 ps
* at ss_hot behind one buf_16, so a buf_8 is added in parallel.
XB7 P2 F2 VDDD VSS sg13g2_buf_8
XB3 P1E E1 VDDD VSS sg13g2_buf_16
XB4 P2E E2 VDDD VSS sg13g2_buf_16
XI1 LC1B E1 VDDD VSS sg13g2_inv_4
XI2 LC2B E2 VDDD VSS sg13g2_inv_4
XB5 LC1 LC1B VDDD VSS sg13g2_buf_8
XB6 LC2 LC2B VDDD VSS sg13g2_buf_8

.ends clkgen
