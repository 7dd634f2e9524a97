# Residue with the wrong sign

The first stage-1 run gave -1.15 V of residue for a +0.39 V input, with the output railed.

Cause: the P-side top plate was wired to the OTA's INP in the belief that INP inverts to OUTP. In a PMOS input pair a higher gate voltage means less current, so raising INP lowers OUTN and raises OUTP, and the feedback through Cf was positive.

Fix: the P-side top plate goes to INN (`spice/stage.spice`). The same deck then gave +0.326 V and -0.326 V for +0.39 V and -0.39 V, settled in 5.1 and 7.0 ns at tt.
