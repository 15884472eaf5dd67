# OTA bias mirror at 0.5 uA

The first OTA biased its NMOS folding sinks from a diode of L = 6 um against sinks of L = 2 um. At 1 uA of ib this worked, but at the 0.5 V rail's 0.5 uA the sinks sat in weak inversion, where the threshold difference between the two lengths moved the mirror ratio far off. The cascodes and the PMOS mirror were left with a few nanoamps, so the OTA's gm collapsed while its DC gain still looked normal.

- Symptom (schematic, `sim.sh tt benches/blocks/ldo_0v5_ac.sp`): light-load phase margin 23 deg, crossover 0.78 kHz, full-load crossover 6.8 kHz instead of about 90 kHz.
- Fix: the bias diode has the sinks' length (W = 1.35 um, L = 2 um). The same run then gives 72 deg and 77 deg, with crossovers of 5.6 kHz and 119 kHz.
- Every current mirror in the OTA uses one channel length for its diode and its outputs. The NMOS sinks and their diode are now 15 um long for offset (see the note on the 0.5 V rail offset), and the PMOS bias devices stay at 2 um.
