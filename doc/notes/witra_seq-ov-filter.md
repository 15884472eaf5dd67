# witra_seq: over-voltage filter in ON

Each rail's power-good is a window, and pgwin takes pg low both when the rail falls under the
95 % tap and when it rises past the over-voltage trip (about +2.2 % of vref). The second case is
met in ordinary operation. A load release or a step of vin lifts a rail past the trip for a few
microseconds, and the discharge then brings it back. witra_core therefore exports each rail's
over-voltage flag (the ovcmp output, over_1v0 and over_0v5), and witra_seq tells the two cases
apart in ON.

| Port | Direction | Function |
|---|---|---|
| over_1v0 | core to sequencer | xov1, the 1.0 V rail's divider midpoint above vhi |
| over_0v5 | core to sequencer | xov5, the 0.5 V rail above vhi |

Both go through a two-flop synchroniser, as pg_1v0 and pg_0v5 do. In the Verilator shell
(rtl/witra_seq_cosim.v) they are the two lowest bits of the input vector, after pg_0v5.

## Behaviour in ON

| Condition, per rail, on the synchronised inputs | Action |
|---|---|
| pg low and over low (below the window) | power_good low and back to SETTLE on the same edge |
| over high | that rail's own count advances by one |
| over high for OV_FILTER_CYCLES (24) edges in a row | power_good low and back to SETTLE |
| over low | that rail's count is cleared |

- The two counts are separate. One rail's flag never clears or restarts the other rail's count.
- The counts run in ON only and are cleared in every other state.
- en low (SHUTDOWN) and vin_ok low (DROP) keep their priority over both counts, so an edge on
  which a count ends and en is seen low goes to SHUTDOWN.
- The other states are unchanged. SETTLE still needs both pg inputs high for 16 cycles, so a wake
  never ends with a rail above its window.

A flag seen on 23 consecutive edges is filtered and one seen on 24 is not, so any flag shorter
than 17.97 us is filtered and any flag longer than 18.75 us takes power_good low. power_good
falls two synchroniser cycles after the 24th edge.

pg rises one pgwin delay (a few nanoseconds) after its over flag clears. The two synchronisers
can catch the inputs inside that gap, with over already low and pg still low. A rail is
therefore judged below its window only when its count was already zero, that is one cycle after
its flag was last seen high. A rail that falls from above its window to below it is dropped one
cycle later than a rail that falls from inside it, which no supply can do faster anyway.

A fault that holds a rail above +3 % in ON keeps power_good high for up to the count (18.75 us
and two synchroniser cycles). No unfiltered hard trip was added.

## Sizing

The count was sized from the discharge taking a rail from its over-voltage trip back to its
clear level at the weakest corner. On the 1.0 V rail the planned discharge (about 70 uA on
100 nF, 0.07 % of the rail a microsecond) covers the 0.5 % of ovcmp's hysteresis in about 7 us,
and ovcmp's falling delay (5.4 to 5.8 us at 0.1 uA, doc/notes/pg-window-mismatch.md) adds to
that, about 13 us in all. The 0.5 V rail's 9 uA discharge (0.18 % a microsecond) takes about
3 us plus the same delay. 24 cycles leave about 6 us for a peak that starts above the trip.

The bench that checks it is benches/on_events.sp (doc/notes/on-events.md). Its longest flag on
today's cells (no 1.0 V discharge yet) is given there.

## Cost

| Figure | Before | After |
|---|---|---|
| flops | 23 | 37 |
| cells, typical-Liberty area (yosys stat) | 112, 1976 um2 | 164, 3001 um2 |

`make seq` (testbench, then the stock OpenROAD flow on sg13g2_stdcell with a 5 % derate):
failures = 0, unknown_outputs = 0, route_violations = 0, setup slack 622.94 ns (slow corner),
hold slack 0.117 ns (fast corner). Before the change the slacks were 623.29 and 0.126 ns.

## Tests

tests/seq/tb_witra_seq.sv adds these cases in ON, each with the exact cycle of every output:

- a flag on either rail for 23 cycles (held) and on the 1.0 V rail for exactly 24 (falls)
- a flag that stays high, held in SETTLE until it clears
- pg returning one cycle after its over flag (held)
- a flag clearing with pg still low (dropped one cycle later)
- one rail below its window during the other rail's count (dropped at once)
- both flags together, for 23 and for 24 cycles
- staggered flags, and one rail pulsing while the other counts
- a flag that clears for two cycles and rises again (counted afresh)
- en falling ten cycles into a count, and on the edge where a count ends

We checked that the bench catches a count of 23 or 25 (71 and 6 failures), one count shared by
both rails (44), a rail restarted by the other rail's flag (2), a missing 0.5 V count (44), a
rail below its window that is not dropped (10), a count that takes priority over en (3), the
old drop on any pg (193) and the missing one-cycle guard (1 and 16, per rail). The planted fault
tests/faults/seq_power_good_held.patch still applies and gives 60 failures.

The whole macro with the new ports, `signoff sim signoff/witra.toml cycle --corner tt -j 1`
(ref, ota and div extracted, every other cell from its schematic): trim code 8, wake-up
129.16 us, error at power_good 2.762 %, settled error 2.451 %, power_good held through both
load steps and their release (pg_on_min_frac = 1). These are the figures of the run before the
change (129.2 us and 2.76 %). wake_rails_margin (at most 2 %) was missed at 2.762 %, as it was
before.
