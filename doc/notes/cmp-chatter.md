# Comparators chattering on a slow input

## Failure

The clean-clone CI run of 77fcd1d missed model_wake_up at ss: the model predicted 137.8 us and
the transistors woke in 160.4 us (14.1 %, limit 10 %). The run of 2c7f5ab had given 140.1 us for
the same wake. A copy of the ss wake deck with the comparator nodes saved (schematic, trim code
5) showed why:

| Signal | Edges | When |
|---|---|---|
| over_0v5 (ovcmp of the 0.5 V rail) | 300 or more | 145.4 to 158.1 us |
| pg_0v5 | about 300 | 146.2 to 157.8 us |
| above_1v0 (pgcmp of the 1.0 V rail) | 16 | 112.51 to 112.63 us |
| above_0v5 | 10 | 135.18 to 135.25 us |
| power_good | 1 | 170.4 us |

After its light-load overshoot the 0.5 V rail sat at 0.5145 to 0.5149 V, within about 1 mV of
the over-voltage trip, and bled down through it at about 0.03 mV/us. The over-voltage
comparator chattered for 13 us instead of switching once, pg_0v5 followed, and the sequencer's
settling count restarted at every drop. Which cycle the last drop falls in decides whether the
wake ends near 140 or near 160 us, so small changes elsewhere moved the figure by 20 us.

ovcmp alone at ss (`scripts/sim.sh ss`), with its input falling through the trip at 0.05 mV/us
from a 10 nF source, switched 17 times in 0.5 us.

## Cause

The hysteresis switch xmn_switch had its drain on x, the mirror node that carries a few nA on
about 2 fF. Each edge of outb coupled through the switch's gate-drain capacitance into x and
pushed it back across the gain stage's threshold, so the comparator flipped back before the
hysteresis could hold it. pgcmp has the same leg and switch and chattered briefly at its
crossings.

## Fix

In both comparators the switch now sits under the leg (x, leg, xs, switch, vss), so that the
edges of outb couple into xs, which the leg isolates from x. The leg's current and so the
hysteresis are unchanged to within the figures below. The same slow-input bench then switched
once, at the same input voltage (0.510484 V).

Block benches (benches/blocks/pgcmp.sp and ovcmp.sp with `scripts/sim.sh`, schematic), before
and after:

| Figure | tt | ss | ff |
|---|---|---|---|
| pgcmp rising trip, % from the tap | -0.14 / -0.28 | -0.50 / -0.63 | +1.28 / +1.09 |
| pgcmp hysteresis, % | 2.62 / 2.50 | 2.19 / 2.08 | 2.97 / 2.74 |
| pgcmp rising delay, us | 0.24 / 0.20 | 0.28 / 0.22 | 0.37 / 0.19 |
| ovcmp over-voltage trip, % above vref | 2.55 / 2.55 | 2.45 / 2.45 | 2.65 / 2.74 |
| ovcmp hysteresis, % | 0.58 / 0.59 | 0.45 / 0.45 | 0.46 / 0.53 |

The whole macro at ss then wakes cleanly but later: `signoff sim signoff/witra.toml cycle
--corner ss` gives power_good 177.6 us after en with the rails 2.61 % off nominal at that moment
(limit 200 us and 3 %), and over_0v5 switches once. The 0.5 V rail peaks above its over-voltage
trip at every light-load wake at ss, and power_good now waits until it has bled back into the
window, as a window comparator with hysteresis should. The chatter had let it through earlier,
and not always cleanly: the same ss wake on the earlier netlists and sequencer wrapper raised
power_good at 150.1 us, dropped it at 150.9 us and raised it again at 168.1 us.

The model has no over-voltage window, so model_wake_up at ss is now missed: the model predicts
137.0 us against 177.6 us on the transistors, 22.9 % (`signoff sim signoff/witra.toml model
--corner ss`, schematic). It stands in signoff/pending. The cause is the 0.5 V rail's
light-load overshoot (loop-wake-overshoot.md), which also holds vin_late_range_0v5 open.

## A model of the window, not kept

Before the cause was found, the model was given the window: an over-voltage comparator on vhi
with its trips from the reference bench, and a rail that overshoots to its peak and then bleeds
down at the slope seen after the peak in benches/model/rails.sp. It did not help at ss (137.8 us
again, since the block bench's 0.5 V peak, 0.5154 V, stayed under the model's trip of
0.5181 V), and at ff it predicted 721 us, because in the block bench the 1.0 V rail peaks at
+5.1 % and bleeds down slowly, which the sequenced wake does not do (power_good at 91.7 us with
the rail at 0.999 V). The model stays without the window; the record is `signoff sim
signoff/witra.toml model --corner ss|tt|ff` on that change (schematic).

The second attempt, in model-window.md, gives the model the window with its parameters from a
block bench that enables the rails at the sequencer's own edges.

## Release chatter at tt

The fix above left a shorter burst at tt. In 28 of 30 tt samples of the window bench the
discharge gate switched four times instead of twice as its input fell slowly through the
release (doc/notes/pg-window-mismatch.md), and pg switched six times in 3 of them. A copy of
benches/blocks/window_0v5.sp with the discharge comparator's nodes saved (tt, no mismatch,
schematic, run /work/runs/seq/chat/diag_tt) shows the sequence:

- y rises slowly (about 5 mV/us) through the output NOR's threshold, so out falls slowly and
  outb rises.
- When outb closes the leg's switch, xs falls from 0.1 V to 0 within 10 ns. The leg's 12 um2
  channel takes its extra charge partly from x, which jumps up by 8 mV, and d1 dips by 1.7 mV.
- x up turns the gain stage back on, y falls by about 1 mV, and out rises again (at 1125.63 us,
  58 ns after its first fall). The leg's current then pulls x down and out falls for good at
  1125.85 us.

The leg's own feedback is only about 2 nA, too slow to outrun that kick. We gave the gain stage a
hysteresis of its own instead: a second mirror of ib (ib/32, half of xmp_load) is switched onto
y by a PMOS whose gate is out, so while out is low y has 1.5 times the pull-up. Once out starts
to fall the extra current pushes y up, and to turn y back x would have to rise by about 14 mV.
The cell draws 3 nA more while out is low.

Window bench at tt, no mismatch (`scripts/sim.sh tt` on a copy of window_0v5.sp, schematic),
before, with ib/16 switched and with ib/32 switched:

| Figure | Before | ib/16 | ib/32 (kept) |
|---|---|---|---|
| dis_edges | 4 | 2 | 2 |
| pg_edges | 4 | 4 | 4 |
| over_rise_pct | 2.155 | 2.246 | 2.211 |
| over_clear_pct | 1.701 | 1.704 | 1.704 |
| dis_set_pct | 1.202 | 1.294 | 1.258 |
| dis_release_pct | 0.744 | 0.747 | 0.747 |
| release_margin_pct | 0.957 | 0.957 | 0.957 |

The releases do not move. The rising trips move up by 0.06 %, because on a ramp this slow x has
14 mV more to travel at a few nA before y turns. ib/16 moved them by 0.09 %, so we kept ib/32.

`signoff sim signoff/witra.toml window_0v5 --corner tt --samples 10 -j 1` on copies of the tree
with and without the change (runs /work/runs/seq/win_fix_tt and win_base_tt, schematic). A
sample number is not the same draw in both, because the two added devices shift the mismatch
draws of the cells after them.

| Run | Samples with dis_edges 4 | Samples with pg_edges 6 |
|---|---|---|
| before, nominal and the first samples that finished | 6 of 7 | 1 of 7 |
| after, nominal and ten samples | 0 of 11 | 0 of 11 |

After the change every tt row of the window bench was met: pg_window_high 2.21 % and over the
samples 2.09 to 2.52 % (at most 3), discharge set 1.02 to 1.56 % (at least 0.7), release 0.51 to
1.07 % (at most 1.8) and release margin 0.63 to 1.31 % (at least 0).

Not run on the change: the window bench's mismatch rows at ss and ff, the ovcmp block bench
(benches/blocks/ovcmp.sp) and any whole-macro bench. The rising trips move up by about 0.06 %,
which the ff high tail (2.63 % at most in pg-window-mismatch.md) can take under the 3 %, and
the set level moves away from its lower limit. benches/op_guess.inc was made again for the new
nodes.
