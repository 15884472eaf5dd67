# 0.5 V over-shoot discharge

## Symptom

With the drawn OTA, reference and divider simulated from their extraction, the 0.5 V rail's
light-load wake overshot further than on the schematic. The block bench
(`scripts/sim.sh tt benches/blocks/ldo_0v5_wake.sp RUNDIR OTA pass_0v5.sp ldo_0v5.sp -- iop=0`)
peaked at +2.79 % with the extracted OTA against +2.36 % with the schematic one. In the
sequenced wake (`signoff sim signoff/witra.toml cycle --corner tt`, trim code 8) the rail crossed
vref at 110 us, peaked at +3.48 % of vref at 112 us and passed the window's over-voltage trip
(+2.5 %). Only the 0.5 uA bleed brought it back, at 0.01 % a microsecond. It was still +2.52 % at
199 us, so the settled error against 0.500 V was 3.73 % (function_tt missed), and power_good
rose only after the 500 uA and 50 uA load steps at 200 us had pulled the rail back into the
window (wake 206.5 us, wake_up missed). The cycle at ss gave no value at all (next section).

## Cause

The OTA's output can carry only about 0.37 of its 0.5 uA bias (the cascode current), so it takes several
microseconds to shut the pass PMOS once the rail passes vref, and the extracted OTA's internal
nets carry more capacitance than the estimates did (1053 fF of wiring in all). The overshoot
grows with that delay. The three circuit attempts on the overshoot itself are in
loop-wake-overshoot.md.

## Fix

We added a discharge instead of slowing the rail. The bleed of pass_0v5 is split at 98.5 % of
the rail, without changing its 1 Mohm, and a comparator (an ovcmp instance, xdc5, on a sixth bias
sink of the reference) compares that tap with vref. Above about +1.4 % of vref it turns on a
0.3 by 4 um lv NMOS (netlist/discharge.sp) that sinks about 9 uA from the rail, and below about
+1.1 % it turns it off. The rail then falls at 0.18 % of vref a microsecond, about twenty times
the bleed, and is released near +1.1 %, which leaves room for the trim's half step inside the
3 % of wake_rails. The first plan (the window's own over-voltage flag driving a bare NMOS) and
the review that changed it are in doc/design_review.rst (D1 to D7).

`signoff sim signoff/witra.toml cycle --corner CORNER -j 1` with the discharge (extracted ref,
ota and div, schematic otherwise):

| Corner | Trim code | Wake-up | Error at power_good | Settled error | Inrush |
|---|---|---|---|---|---|
| tt | 8 | 127.6 us | 2.66 % | 2.34 % | 3.82 mA |
| ss | 5 | 156.5 us | 2.13 % | 2.00 % | 3.18 mA |
| ff | 10 | 93.2 us | 2.36 % | 2.48 % | 4.75 mA |

## Operating point at ss

The cycle deck at ss also stopped at its first operating point, with the macro powered down,
after gmin and source stepping had both failed. With the OTA drawn, more of its nets sit at a
few nA when the reference is off. A shunt of 1e15 ohm on every node (1 fA per volt, in
benches/macro.inc for the whole-macro transients) let dynamic gmin stepping finish. The benches
that start from an operating point with the macro on keep the 1e12 ohm of benches/fixture.inc.

## Levels after the ovcmp change

The set and release levels above (+1.4 and +1.1 %) are those of the cell as first landed. ovcmp's
trips later moved about 0.35 % of vref lower (doc/notes/pg-window-mismatch.md), and the
discharge, being an ovcmp, moved with them: +1.20 % set and +0.74 % release at tt on the block
bench (`signoff sim signoff/witra.toml window_0v5 --corner tt`, schematic), and over ten mismatch
samples at ff +1.16 to +1.72 % set and +0.68 to +1.34 % release. The levels in doc/design_review.rst
are the review's, as it saw them.
