# Whole-converter operating point

The operating point of the whole converter failed at ss_cold and at tt, with dynamic and true gmin stepping both failing, because the switched-capacitor CMFB nodes and the bootstrap capacitors float at DC and the latches have no unique state.

Fix: the ramp decks start with `uic` and preset the slow nodes to their running values (each OTA's CMFB control and reference at VBN, its refresh plates and outputs at VCM, VCMI, the references). Five conversions of warm-up precede the first counted sample.
