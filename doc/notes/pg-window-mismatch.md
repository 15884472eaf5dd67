# Power-good window and discharge under mismatch

The 0.5 V rail is good while pgcmp (xpg5) has risen above the 95 % tap and ovcmp (xov5) is
below vhi, which sits 2.5 % above vref. pgwin combines the two into pg_0v5. A second ovcmp
(xdc5) compares the 98.5 % tap of the rail's 1 Mohm bleed with vref and drives the 9 uA
discharge sink. The 1.0 V rail has the same two comparators on its divider midpoint. We ran
the window and the discharge together under the kit's mismatch, because ten samples of ovcmp
alone had already reached +3.03 % of vref (ovcmp-offset.md) and the discharge comparator had
no mismatch run.

## Bench

benches/blocks/window_0v5.sp holds the 0.5 V rail's cells as the macro connects them: pgcmp,
ovcmp and pgwin on the rail, pass_0v5 (disabled, so only its bleed and tap load the rail), and
the discharge comparator on the tap driving the sink cell. vref, vhi and the 95 % tap come
from ideal sources through 100, 50 and 250 kohm, each comparator has its own 0.1 uA bias sink,
and the rail comes from a source through 1 ohm with 10 nF. The rail ramps slowly (50 V/s, the
bleed's own rate) through each group of trips: up through the tap, up through the discharge
and over-voltage trips, down through their release, and down through the tap again. The
levels are read at the source.

| Figure | Meaning |
|---|---|
| over_rise_pct, over_clear_pct | rail against vref where ovcmp rises and falls, % |
| pg_rise_pct, pg_fall_pct | rail against the 95 % tap where pgcmp rises and falls, % |
| dis_set_pct, dis_release_pct | rail against vref where the discharge turns on and off, % |
| release_margin_pct | over_clear_pct less dis_release_pct in the same sample |
| win_low_pct, win_high_pct | rail against vref where pg rises and falls on the way up, % |
| sink_ua | sink current with the rail at +4.5 % |
| pg_edges, dis_edges | edges of pg and of the discharge gate (4 and 2 in a clean run) |

At 50 V/s each comparator's delay moves its trip by about 0.05 % against a static sweep,
outward. At tt without mismatch, a ramp of 20 V/s moved each ovcmp trip 0.03 % further in, and
one of 400 V/s moved the over-voltage trip up by 0.21 % and its clear down by 0.51 % (runs
/work/runs/cmpmm/rate20 and rate400).

One sample is one run of `MISMATCH=1 SEED=N scripts/sim.sh CORNER
benches/blocks/window_0v5.sp RUNDIR netlist/pgcmp.sp netlist/ovcmp.sp netlist/pgwin.sp
netlist/discharge.sp netlist/pass_0v5.sp $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`.
The deck has since included the kit's standard cells itself, as signoff runs it, so that last
argument is no longer needed (given, the cells are read twice and ngspice ignores the second).
MISMATCH=1 selects the kit's mos_CORNER_mismatch and res_CORNER_mismatch libraries, and SEED
sets `.option seed`. Seeds 1 to 30 ran at tt and seeds 1 to 10 at ss and at ff, each corner
also without mismatch. Every block-bench figure in this note is from the schematic, one
ngspice thread a run, about 1.5 minutes a run.

Two ss samples (seeds 7 and 9) first lost their operating point, and one ff sample (seed 2) had
its pgcmp trip outside the first ramp window. The deck now carries rshunt=1e12, as
benches/fixture.inc does, and wider windows for pgcmp. Those three samples were run again on
the final deck, and tt seed 1 gave the same figures on both decks to the last digit printed.

## Results as landed

Trips in % of vref (pgcmp in % of its tap). Runs /work/runs/cmpmm/mm/base and
/work/runs/cmpmm/mm/final.

| Figure | Corner | Nominal | Min | Max | Mean | Sigma |
|---|---|---|---|---|---|---|
| over_rise_pct | tt | 2.49 | 2.16 | 2.81 | 2.54 | 0.147 |
| over_rise_pct | ss | 2.39 | 2.26 | 2.69 | 2.48 | 0.150 |
| over_rise_pct | ff | 2.68 | 2.49 | 2.99 | 2.77 | 0.176 |
| over_clear_pct | tt | 2.06 | 1.71 | 2.36 | 2.10 | 0.149 |
| over_clear_pct | ss | 2.10 | 1.97 | 2.39 | 2.20 | 0.148 |
| over_clear_pct | ff | 2.26 | 2.09 | 2.55 | 2.38 | 0.165 |
| pg_rise_pct | tt | -0.34 | -1.23 | 0.60 | -0.18 | 0.433 |
| pg_rise_pct | ss | -0.69 | -0.85 | -0.24 | -0.54 | 0.198 |
| pg_rise_pct | ff | 1.07 | 0.75 | 1.99 | 1.23 | 0.384 |
| dis_set_pct | tt | 1.55 | 1.27 | 1.87 | 1.55 | 0.182 |
| dis_set_pct | ss | 1.43 | 1.19 | 1.76 | 1.47 | 0.158 |
| dis_set_pct | ff | 1.74 | 1.53 | 2.09 | 1.80 | 0.160 |
| dis_release_pct | tt | 1.11 | 0.83 | 1.44 | 1.11 | 0.183 |
| dis_release_pct | ss | 1.14 | 0.88 | 1.46 | 1.17 | 0.163 |
| dis_release_pct | ff | 1.32 | 1.07 | 1.72 | 1.37 | 0.180 |
| release_margin_pct | tt | 0.95 | 0.64 | 1.51 | 0.99 | 0.224 |
| release_margin_pct | ss | 0.96 | 0.71 | 1.51 | 1.02 | 0.268 |
| release_margin_pct | ff | 0.94 | 0.70 | 1.44 | 1.01 | 0.265 |
| sink_ua | tt, ss, ff | 9.54, 8.74, 9.22 | 8.60 | 9.76 | | |

win_high_pct follows over_rise_pct to within 0.003 % (pgwin's delay), and win_low_pct lies
between -6.2 and -3.1 % of vref.

## What the landed figures say

Over-voltage trip. No sample rose above +3.00 %, but ff seed 10 tripped at +2.994 % and pg
fell at +2.997 %. At ff the trip is 2.77 % with a sigma of 0.18 %, so about one part in ten
would hold power_good up with the rail above +3 % of vref, and three sigma reaches +3.30 %. We
took this as a miss. Not in the bench, vhi's own tap error adds an estimated 0.06 % sigma
(xrs_top is 0.5 by 38.56 um of rhigh, from the kit's mismatch parameters).

Discharge set level. The comparator compares the rail with the trimmed vref itself, so the
trim step moves the rail and the set level together and does not enter here. What matters is
where the 0.5 V loop settles against vref: -0.35 to 0 % at 0 and 50 uA (ldo_0v5 with an
ideal vref, a copy of benches/blocks/ldo_0v5_wake.sp stopped at its operating point, runs
/work/runs/cmpmm/scratch/ldo_*), plus the OTA's offset, 3.39 mV or 0.68 % at three sigma
(doc/layout.md). The regulation band thus ends near +0.7 % of vref. The lowest set level in any sample was +1.19 % (ss), so no sample would keep
its sink on at rest.

Discharge release. Once released, the rail sits at the release level against vref, and the
trimmed vref itself may be half a trim step (1.2 %) off. The highest release was +1.72 % (ff
seed 9), which gives 2.92 % against 0.500 V. In a wake the rail falls at about 0.18 %/us while
the comparator takes about 5 us to release, so it ends lower (+0.18 % at tt and +0.81 % at ff
in model-window.md). The release stayed under the window's own clear level in every sample,
by 0.64 % or more, so the discharge always brings the rail back inside the window before it
lets go.

The sum above left out two terms. The trim nulls the 1.0 V rail, so vref after trim also
carries the 1.0 V OTA's offset and the divider's mismatch, and the 0.5 V rail follows that vref.
With the narrower trim step of this landing the sum at ff reads, term by term at its worst:
release level +1.38 % against vref (window_0v5, 30 samples, run /work/runs/me/v4/win), the
trim residual up to 0.79 % (half a 1.58 % step; at most 0.70 % in the 40 dc mismatch runs,
/work/runs/me/v4/dc), and the 1.0 V OTA's offset with the divider, which the design review puts
with the 0.5 V OTA's offset at 0.74 % at three sigma for all three. Added linearly that is
2.91 %, under 3 % with little to spare; the release rows of window_0v5 hold the first term
and trim_residual_mismatch the second, and no row holds the sum.

## Change

xmn_main in ovcmp went from 3.82 to 3.68 um (same length), so main plus leg is 0.96 of the
diode instead of 0.99 and every ovcmp trip moves down by about 0.35 % of vref. That moves the
window's over-voltage trip on both rails and the discharge's set and release levels together,
and leaves the release margin as it was. It costs no current (the bias is unchanged, iq_ua
0.162 uA at tt) and makes the device 2.9 um2 smaller.

Block bench benches/blocks/ovcmp.sp, `scripts/sim.sh CORNER`, schematic, before and after:

| Corner | over_rise_pct | over_clear_pct | hysteresis_pct | delay_rise_us | delay_fall_us | iq_ua |
|---|---|---|---|---|---|---|
| tt | 2.55 / 2.22 | 1.95 / 1.59 | 0.59 / 0.61 | 0.89 / 0.78 | 5.1 / 5.8 | 0.162 / 0.162 |
| ss | 2.45 / 2.11 | 1.99 / 1.64 | 0.45 / 0.46 | 0.97 / 0.79 | 4.9 / 5.6 | 0.159 / 0.159 |
| ff | 2.74 / 2.37 | 2.26 / 1.81 | 0.53 / 0.54 | 0.88 / 0.79 | 4.9 / 5.4 | 0.171 / 0.171 |

The same seeds on the changed cell (runs /work/runs/cmpmm/mm/fix, ff seeds 1 to 10, tt and ss
seeds 1 to 6, each corner also without mismatch). Seeds 7 to 30 at tt and 7 to 10 at ss were
not run on the change.

| Figure | Corner | Nominal | Min | Max | Mean | Sigma |
|---|---|---|---|---|---|---|
| over_rise_pct | tt | 2.16 | 2.03 | 2.45 | 2.23 | 0.171 |
| over_rise_pct | ss | 2.05 | 1.93 | 2.34 | 2.12 | 0.171 |
| over_rise_pct | ff | 2.31 | 2.12 | 2.63 | 2.40 | 0.176 |
| over_clear_pct | tt | 1.70 | 1.58 | 1.99 | 1.78 | 0.169 |
| over_clear_pct | ss | 1.75 | 1.62 | 2.04 | 1.83 | 0.169 |
| over_clear_pct | ff | 1.88 | 1.71 | 2.17 | 1.99 | 0.164 |
| dis_set_pct | tt | 1.20 | 0.95 | 1.29 | 1.20 | 0.123 |
| dis_set_pct | ss | 1.09 | 0.84 | 1.18 | 1.09 | 0.123 |
| dis_set_pct | ff | 1.37 | 1.16 | 1.72 | 1.43 | 0.160 |
| dis_release_pct | tt | 0.74 | 0.48 | 0.82 | 0.74 | 0.129 |
| dis_release_pct | ss | 0.79 | 0.53 | 0.87 | 0.78 | 0.127 |
| dis_release_pct | ff | 0.93 | 0.68 | 1.34 | 0.98 | 0.182 |
| release_margin_pct | ff | 0.94 | 0.71 | 1.45 | 1.01 | 0.265 |

Every seed moved by nearly the same amount: over_rise_pct by -0.34 to -0.37 %, dis_set_pct by
-0.34 to -0.37 % and dis_release_pct by -0.36 to -0.39 % over the 24 paired runs. Shifted by
that amount, the 30 tt samples of the landed cell give an over-voltage trip of about +1.8 to
+2.5 %.

- At ff the trip now reaches +2.63 % at most, and three sigma about the mean is +2.93 %.
- The lowest set level is +0.84 % (ss seed 6), still above the +0.7 % where the regulation band
  ends, and the margin against a sample with both offsets at their limit has shrunk to about
  0.15 %.
- The highest release is +1.34 % (ff), 2.54 % against 0.500 V with half a trim step added.
- The release margin is unchanged (0.71 % at least at ff).

The whole macro still wakes within its rows. `signoff sim signoff/witra.toml cycle --corner
CORNER -j 1 --out /work/runs/cmpmm/cycle_CORNER`, with ref, ota and div from their extraction
and every other cell from its schematic, after the change and (from wake-discharge.md) before:

| Corner | Trim code | Wake-up | Error at power_good | Settled error | Inrush |
|---|---|---|---|---|---|
| tt | 8 | 126.8 / 127.6 us | 2.66 / 2.66 % | 2.33 / 2.34 % | 3.82 / 3.82 mA |
| ss | 5 | 158.8 / 156.5 us | 2.10 / 2.13 % | 1.98 / 2.00 % | 3.18 / 3.18 mA |
| ff | 10 | 99.5 / 93.2 us | 2.64 / 2.36 % | 2.49 / 2.48 % | 4.76 / 4.75 mA |

At ff the 0.5 V rail was 0.5132 V at power_good, which set the error there. The wake is 6 us
later than before and the error 0.28 % higher. We did not save the comparator nodes of that
run, so which edge moved is not known.

The lower trip leaves less room under the 1.0 V rail's light-load peak, which was +1.6 % of
its final value at tt in its block bench (D4 in doc/design_review.rst). The 1.0 V rail has no
discharge, so a sample whose trip falls under that peak would hold power_good for hundreds of
microseconds. The lowest over-voltage trip after the change is +1.93 % in the samples run and
about +1.8 % in the shifted tt samples, so the 1.0 V rail keeps only about 0.2 % in the worst
sample. The cycle at each corner held, but it runs without mismatch.

## Chatter at tt

At tt the comparators still chatter for a few hundred nanoseconds when the input falls slowly
through the release. In 28 of the 30 tt samples the discharge gate switched four times instead
of twice (for example on, off within 0.1 us, on and off again over 0.3 us at tt nominal), and
in 3 samples pg itself switched six times. No sample at ss or ff did. The burst is shorter
than one 1.28 MHz clock period, so the sequencer's settling count restarts at most once, and
the sink is on for a fraction of a microsecond. The levels in this note are those of the first
crossing.

## Not run

- The 1.0 V rail's pair (xpg1, xov1) is the same cells on vfb, which sees about 250 kohm of
  divider where this bench drives the rail through 1 ohm.
- The comparators' bias came from ideal 0.1 uA sinks, so the reference's own sink mismatch is
  left out, and so is the tap mismatch of vhi and vtap in the drawn reference.
- No crossing (ss hot, ff cold) and no whole-macro run with mismatch.
