# vref kicked by an OTA enable

`sim.sh tt benches/blocks/enable.sp` (whole core, schematic, trim code 8) enables the 0.5 V OTA at 10 us with the 1.0 V rail running, and drops each rail for 3 us later on.

- Symptom: on the landed OTA, vref went to 0.97 V and 0.14 V within 12 us of the 0.5 V enable, and the 1.0 V rail rose to 1.09 V and stayed there (only its 4 uA bleed pulls it down).
- Cause: the enable released every branch of the OTA at once. The tail node jumped by about 0.8 V and coupled through the pair's gate capacitance (its wells sit on the tail) into vref, whose only pull-down is the 5 Mohm string. The same start-up order, folding sinks before the PMOS mirror, pulls the output low for about a microsecond.
- Fix: the OTA now keeps its bias, pair and folding branch running while disabled, from the reference's ib, and en_h only clamps the output to vin. With the reference off ib is zero and every branch is off. What remained was a set of sub-microsecond spikes of up to 2 % at the enable edges. A 2 Mohm and 2 pF filter in each OTA between inn and the pair takes that charge.
- Result: vref moves 0.17 % at the 0.5 V enable and 0.14 % at the 1.0 V re-enable. The other rail moves under 0.02 %.

## Power-down leak

- Symptom: `signoff sim signoff/witra.toml pd --corner tt` gave 1.07 nA from vin at 3.3 V and 27 C, against 38.5 pA landed (still far under the 0.2 uA limit). Swapping netlists in a power-down operating point put all of it on the new OTA.
- Cause: without the clamp on pb, the off-leakage of the reference's ib sink flows through the bias diode, and the tail and the NMOS leg mirror it several times over.
- Fix: 10 Mohm of rhigh across the diode carries that leakage with under a millivolt across the diode. It takes about 70 nA of ib while enabled. The same operating point then gives 48 pA.
