# ref: narrower trim step and drift over the corners

The trim step is now 1.58 % a code, so the trim leaves vref within 0.8 % of 0.500 V (half a
step), against 1.2 % with the 2.4 % step of ref-trim-range.md. The four trim pins and the 16
codes stay. The narrower step only covers the corners and three sigma of mismatch with codes 1
to 14 because the mismatch spread of vref was cut by 2.6 times first.
The longer core mirrors moved the drift at every corner toward CTAT, and no balance of the
PTAT and CTAT terms that we could land brought every corner under 40 ppm/C (see the end).
The figures below are those of the lv CTAT diode. Its thick-oxide successor, with the core pair
at 12/6 and 96/6 um, is in ref-trim-crossings.md.

## What set the spread

We ran the schematic reference alone at tt, 27 C and vka 1.2 V, with the kit's mismatch models
on one device at a time (mm_ok=0 on every other instance) over seeds 1 to 10, and took the rms
change of vref at code 8. The same ten draws are applied to every device, so the figures rank the
devices exactly even though each is only a ten-sample estimate.

| Device | Size before | rms, before | Size now | rms, now |
|---|---|---|---|---|
| xmn1, core NMOS diode (hv) | 2/4 um | 1.70 % | 6/12 um, 2 fingers | 0.57 % |
| xmp2, core PMOS diode | 2/4 um | 1.54 % | 6/12 um | 0.51 % |
| xmp3, PMOS copy into the bias string | 2/4 um | 0.95 % | 6/12 um | 0.31 % |
| xmp1 | 2/4 um | 0.61 % | 6/12 um | 0.20 % |
| xmn2, 8 units of xmn1 (hv) | 16/4 um | 0.60 % | 48/12 um, 16 fingers | 0.20 % |
| xmin_fb, xmin_ref, buffer pair, each | 4/2 um | 0.31 % | unchanged | 0.31 % |
| xmn3, CTAT diode | 2/4 um | 0.30 % | unchanged | 0.30 % |
| xmload_a, xmload_b, each | 2/4 um | 0.15 % | unchanged | 0.15 % |
| xrc1, xrc2, each | | 0.14 % | unchanged | 0.14 % |
| tap string, all units | | 0.14 % | unchanged | 0.14 % |
| root sum square | | 2.70 % | | 1.08 % |

The core's pair and mirrors dominate because the PTAT term is about three times the Vgs
difference of xmn1 and xmn2, so their Vth mismatch and the mirror's are multiplied by three on
vcore. xmn1 and xmn2 are thick-oxide devices for low leakage (ref-leakage-start.md), whose
matching coefficient is three times that of the lv PMOS, so they stay the largest term.

Every enlarged device keeps its W/L, so the core's currents and vcore moved by under 0.1 %. The
buffer pair was enlarged to 8/4 um as well and taken back, see below. xmn3 at 4/8 um lowered
vref by 6 %, so it stays at 2/4 um.

Commands: `python3 per_device.py NETLIST TAG` in /work/runs/ref/mm (before: per_device_base.txt,
now: per_device_final.txt). The drivers (per_device.py, spread.py, tc_grid.py, tap_string.py)
and their decks stay in that run folder and are not committed.

## Spread before and after

Untrimmed vref at code 8 at the trim's own conditions (27 C, vka 1.2 V, each corner's process
and resistors), nominal and over seeds 1 to 30 of the kit's mismatch libraries at each corner.
The code is where vref crosses 0.500 V on each string's measured step, and the three-sigma codes
use each corner's own sigma. From `python3 spread.py NETLIST TAG STEP` in /work/runs/ref/mm
(spread_orig.txt, spread_orig_ext.txt, spread_new3.txt, spread_new3_ext.txt).

| Figure | Before, schematic | Before, extracted | Now, schematic | Now, extracted |
|---|---|---|---|---|
| vref at code 8, tt | 0.50588 V | 0.50563 V | 0.50076 V | 0.50052 V |
| ss against tt | +6.31 % | +6.31 % | +6.43 % | +6.43 % |
| ff against tt | -4.71 % | -4.72 % | -4.90 % | -4.91 % |
| sigma, tt, 30 samples | 2.99 % | 3.28 % | 1.06 % | 1.26 % |
| sigma, ss and ff | 2.76 %, 3.21 % | 3.05 %, 3.49 % | 0.98 %, 1.12 % | 1.17 %, 1.35 % |
| sample extremes, ss | 0.5087 to 0.5653 V | 0.5016 to 0.5768 V | 0.5235 to 0.5432 V | 0.5240 to 0.5464 V |
| sample extremes, ff | 0.4510 to 0.5094 V | 0.4438 to 0.5209 V | 0.4656 to 0.4857 V | 0.4666 to 0.4896 V |
| step | 2.40 % | 2.40 % | 1.58 % | 1.58 % |
| code, tt nominal | 7.51 | 7.53 | 7.90 | 7.93 |
| code, ss nominal, ss + 3 sigma | 4.85, 1.36 | 4.87, 1.00 | 3.80, 1.93 | 3.83, 1.60 |
| code, ff nominal, ff - 3 sigma | 9.49, 13.56 | 9.52, 13.93 | 11.03, 13.17 | 11.06, 13.65 |
| codes of the sample extremes, ss | 2.8 to 7.3 | 2.0 to 7.9 | 2.7 to 5.1 | 2.3 to 5.0 |
| codes of the sample extremes, ff | 7.2 to 12.4 | 6.3 to 13.0 | 9.9 to 12.5 | 9.3 to 12.4 |

With tt's sigma at every corner the extracted cell needs codes 1.4 (ss) and 13.5 (ff). The
30-sample sigma is itself uncertain by about 13 %, and the schematic and the extraction draw
different numbers for the same seed, which is why their sigmas differ by 20 %. The trim search on
the whole core adds the 1.0 V OTA's and the divider's mismatch (about 0.3 % at one sigma of the
rail), which widens the code range by under 0.1 code.

## String

The taps follow vref = 0.5 V x 1.01575^(k - 7.89) at tt, so the typical part sits at code 7.9.
The centre puts the middle of ss + 3 sigma and ff - 3 sigma on code 7.5, since the corners lie
+6.4 % and -4.9 % about tt. The ready tap stays at 90 %, above tap0 at 81.9 %, vtap at
95 % and vhi at 102.5 %, and the string's total length is unchanged, so the string current and
every bias sink stay where they were. Each tap unit is a length in 0.02 um steps, so its two
segments are drawn to the nanometre grid, and xrs18 is 24 segments of 41.64 um.

| Figure (ref_vref.sp) | tt | ss | ff |
|---|---|---|---|
| vref at code 8, schematic | 0.50076 V | 0.53623 V | 0.47567 V |
| the same, extracted | 0.50055 V | 0.53608 V | 0.47529 V |
| mean step code 0 to 15, schematic | 1.5795 % | 1.5782 % | 1.5810 % |
| the same, extracted | 1.5841 % | 1.5820 % | 1.5872 % |

From `scripts/sim.sh X benches/ref_vref.sp` with ROOT set (run folders /work/runs/ref/vref_sch_X)
and `signoff sim signoff/core.toml ref_vref --corner tt,ss,ff -j 2` (/work/runs/ref/task2_vref_ext4).
signoff/core.toml now holds the step to 1.55 to 1.60 % and code 8 to 0.455 to 0.558 V, the range
over which codes 1 to 14 still reach 0.500 V.

## Layout

xmp1 to xmp3 stay in the PMOS mirror row with a tie between xmp2 and xmp1 (LU.a, 20 um).
xmn1 and xmn2 moved to an hv row of their own, with 3 um by 12 um fingers and xmn2 in eight
pieces of two fingers (LU.b). The half of xmbleed that shared their row now has a row of its
own, still below the sink row. The cell grew from 406.8 x 288.1 um to 406.8 x 296.5 um.

## Failure: the larger buffer pair

With the buffer pair at 8/4 um, the reference started from the 1 ms vka ramp at ss with vref
0.583 V when ready rose (`signoff sim signoff/witra.toml startup --corner tt,ss`, extracted,
/work/runs/ref/task2_startup), against 0.536 V before and the row's 0.6 V. The schematic showed the
same overshoot on the ramp (/work/runs/ref/mm/ramp_new against ramp_pairsmall), so the cause was
the pair's fourfold gate capacitance on the buffer's high-impedance feedback tap. The pair went
back to 4/2 um, which costs about 0.07 % of sigma, and the longer NMOS fingers took its place.

## Start-up

| Case (startup.sp, extracted, witra.toml) | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| en step: ready delay, vref at ready | 24.7 us, 0.516 V | 24.1 us, 0.510 V | 44.3 us, 0.548 V | 48.0 us, 0.543 V |
| 1 us vka ramp: ready time, vref at ready | 11.2 us, 0.521 V | 16.3 us, 0.519 V | 20.4 us, 0.550 V | 32.6 us, 0.543 V |
| 1 ms vka ramp: ready time, vref at ready | 500 us, 0.458 V | 500 us, 0.464 V | 573 us, 0.536 V | 584 us, 0.560 V |

Before is commit 9fcbe97 built in /work/runs/ref/base (/work/runs/ref/base_startup), now is
/work/runs/ref/task2_startup4. The larger core capacitances add about 4 us to the ready delay at
ss, which the wake-up row takes from its 37 us margin.

## Drift over the corners

The core's bias voltage is the CTAT Vgs of xmn3 plus the PTAT drop of the beta multiplier's
current on xrb1 to xrb5. benches/ref_tc.sp (signoff's ref_tc bench) sweeps the reference at
code 8 from 0 to 70 C in 1 C steps with each corner's process, resistors and vka, and gives the
box-method drift, held to 40 ppm/C by the ref_tc row of signoff/witra.toml.

| Corner | Landed core, schematic | Now, schematic | Now, extracted |
|---|---|---|---|
| tt | 11.2 ppm/C | 55.5 ppm/C | 57.2 ppm/C |
| ss | 119.7 ppm/C | 158.1 ppm/C | 159.5 ppm/C |
| ff | 52.0 ppm/C | 42.6 ppm/C | 44.3 ppm/C |

The schematic columns are the same sweep in 5 C steps (/work/runs/ref/mm, tc_orig and tcx_now),
the extracted one `signoff sim signoff/witra.toml ref_tc --corner tt,ss,ff -j 2`
(/work/runs/ref/task3_tc_t2). The longer mirrors moved vref at 70 C against 0 C by -1.4 to
-2.4 mV at the three corners.

The corners do not drift alike because the slope of xmn3's Vgs depends on its level, which both
the MOS corner and the resistor corner move (the latter through the core current). Changing one
at a time, vref at 70 C less vref at 0 C at code 8 was (schematic, tcx_* in /work/runs/ref/mm):

| Case | vref at 70 C less vref at 0 C |
|---|---|
| tt MOS, typical resistors | -1.9 mV |
| tt MOS, wcs resistors | -7.5 mV |
| tt MOS, bcs resistors | +6.4 mV |
| ss MOS, typical resistors | -0.4 mV |
| ff MOS, typical resistors | -11.0 mV |
| ss MOS, wcs resistors (the ss corner) | -5.9 mV |
| ff MOS, bcs resistors (the ff corner) | -1.1 mV, with a 1.6 mV bow |

A common PTAT gain moves all three corners alike, so it can only centre the 4.8 mV gap between
ss and ff, about +-70 ppm/C.

### Attempts

1. PTAT gain alone, xrb1 to xrb5 lengthened by 3 to 12 % (tc_grid.py, g1 and gA). The worst
   corner moved from ss to ff as the gain grew: 108 ppm/C (ss) at +3 %, 73 ppm/C (ss, ff at 69)
   at +5 %, 81 ppm/C (ff) at +6 %. We drew +5 % (249 um a unit, six segments) with the string
   re-centred on code 7.84, and the extracted cell gave 33.6, 73.5 and 68.4 ppm/C at tt, ss and
   ff (/work/runs/ref/task3_tc3), with the startup, ref_vref and core.toml rows met and sigma
   1.32 %. It was taken back: the whole-macro wake of benches/plots/wake.sp at tt (the cycle
   bench's 250 ns step and reltol 1e-3, `make plots`) stopped with 'timestep too small' at
   12.9 us, as the reference started (/work/runs/ref/wk_new, the first 30 us of the same
   deck). The same 30 us ran through with a 200 ns step (wk_s2), with the
   previous reference (wk_base) and with the reference of this note (wk_t2), so it is the
   simulator stall of the tool notes, but the cycle bench at tt would likely meet it too.
   With the reference of this note the whole 190 us of that deck runs through, and power_good
   rises 129.2 us after en with the rails at 1.0178 V and 0.5058 V (/work/runs/ref/wk_full).
2. The CTAT diode's size, xmn3 at 1/4, 4/4, 2/8, 2/2 and 0.5/4 um (g2). The ss to ff gap stayed
   between 4.5 and 7.1 mV in every case, so no PTAT gain could meet 40 ppm/C. Not kept.
3. The pair deeper in weak inversion: xmn1 and xmn2 at twice the W/L (12/12 um, 96/12 um), the
   buffer tail xmtail doubled with them, and the PTAT resistors 18 % longer (g5, g7). The PTAT
   term then follows n Vt ln 8 more closely and the ss to ff gap fell to 1.8 mV. The extracted
   cell gave 37.2, 40.5 and 47.1 ppm/C (/work/runs/ref/task3_tc), the best drift of the three
   attempts, but at ss with the 1 ms vka ramp ready rose with vref at 0.630 V against the
   0.6 V of reference_startup (/work/runs/ref/task3_startup). The schematic showed the buffer
   overshooting on the ramp (3.9 %, ramp_tc), more with a higher PTAT gain or tail current.
   With the tail halved the row held (0.565 V), but ready came 102 us after en at ss instead
   of 48 us (/work/runs/ref/task3_startup2), which would take the wake-up past 200 us. Three
   times the W/L gave 51.6 ppm/C at best (g6). Not kept.

The ref_tc row misses at every corner on the landed circuit (57.2, 159.5 and 44.3 ppm/C,
extracted). Attempt 3 shows that the pair at twice the W/L removes most of the corner gap, and
it needs a buffer that does not overshoot on a slow vka ramp with the higher core voltage.
