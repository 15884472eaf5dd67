# ref: vhi tap for the power-good window

The buffer now drives the top of the string, vhi, and vref is the tap below it. xrs_top
(38.56 um of rhigh) sits above the landed string, so vhi is 2.5 % above vref and every other
ratio of the string stays as it was. The Miller capacitor, the wire load and the start-up clamp
moved with the driven node to vhi. The plan asked for +2.0 %. We used +2.5 % because the review
of the plan moved the over-voltage tap there, so that a comparator with 0.5 % offset still trips
between +2.0 and +3.0 %.

Three more comparator sinks (ib_cmp3, ib_cmp4, ib_cmp5) are separate copies of xmcmp1, for the
two over-voltage comparators and the lockout comparator.

| Port | Direction | Function |
|---|---|---|
| vref | out | reference, 0.5 V after trim, a tap of about 100 kohm |
| vhi | out | buffer output, 1.025 x vref |
| vtap | out | 0.95 x vref |
| ib_cmp1 to ib_cmp5 | sink | about 0.1 uA each, off while en is low |

## Figures

Schematic. The string and sinks are from `scripts/sim.sh CORNER benches/ref_trim.sp`, ready from
`signoff sim signoff/witra.toml startup --corner tt,ss,ff`. The buffer loop was broken at the
gate of xmin_fb in a copy of the netlist (deck in /work/runs/ref/t4, not committed). The kick is
benches/blocks/ref_kick.sp, which steps 0.15 pF by 0.3 V into one filter capacitor, in both
directions. Every case loads vref with two 2 Mohm and 2 pF filters, vtap with 75 fF and vhi
with 50 fF.

| Figure | tt | ss | ff |
|---|---|---|---|
| vhi / vref, all 16 codes | 1.0250 | 1.0250 | 1.0249 to 1.0250 |
| vref at code 0 and code 15 | 0.418, 0.597 V | 0.445, 0.635 V | 0.400, 0.571 V |
| each comparator sink at code 8 | 0.102 uA | 0.086 uA | 0.129 uA |
| buffer phase margin, crossover | 89.0 deg, 63 kHz | 89.0 deg, 44 kHz | 88.4 deg, 104 kHz |
| ready delay after en | 21.4 us | 38.9 us | 10.3 us |
| vref_at_ready, three cases | 0.458 to 0.516 V | 0.476 to 0.546 V | 0.468 to 0.504 V |
| vref moved by the kick | 0.76 % | 0.80 % | 0.66 % |
| filter capacitor moved by the kick | 4.1 % | 3.8 % | 4.3 % |

The ready delay at ss was 37.1 us before the change, with the same string and trim.

The kick stays under 1 % but not under the 0.5 % asked of the filter. vref is a 100 kohm tap
behind a buffer whose loop gain is small near 40 kHz, so the charge that returns through the
filter resistor moves it. At ss a 4 Mohm resistor gives 0.51 % and a 4 pF capacitor gives
0.42 % (and 2.0 % on the filter capacitor itself).

## Not checked

The whole macro was not run with the new ports, because witra_core and the loop-breaking copies
in benches/ac_1v0.sp and benches/ac_0v5.sp still use the old port list.
