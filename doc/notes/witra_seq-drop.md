# witra_seq: lockout input and the DROP state

witra_seq takes vin_ok from the input-rail lockout through its own two-flop synchroniser, like ready, pg_1v0 and pg_0v5. REF moves on to RAIL_1V0 only after ready and vin_ok have both been high for 32 cycles, and the count restarts whenever either of them is low.

| State | Outputs high | Leaves when |
|---|---|---|
| REF | ref_en | ready and vin_ok for 32 cycles |
| RAIL_1V0, RAIL_0V5, SETTLE, ON | as before | vin_ok low (to DROP), en low (to SHUTDOWN) |
| DROP | ref_en, and the rail enables until cleared | en_0v5 cleared, then en_1v0 two cycles later, then REF |

power_good is cleared on the clock edge that enters DROP. en low has priority over vin_ok low, so with both falling in the same cycle the whole macro shuts down. en low in DROP starts SHUTDOWN from whatever enables are still set. A pulse of en that the synchroniser sees always ends in OFF, and the wake then restarts from there.

The state register stays at three bits (DROP is the eighth code), and the synthesised netlist has 23 flops.

## Tests

tests/seq/tb_witra_seq.sv covers vin_ok low in REF with ready high for 102 cycles, vin_ok falling in RAIL_1V0, RAIL_0V5, SETTLE and ON with the exact timing of every output, vin_ok returning in each case, a one-cycle vin_ok drop, en falling in DROP, en and vin_ok falling together, and a one-cycle en drop in DROP. `make seq-bench` prints failures = 0 and unknown_outputs = 0. Swapping the priority of en and vin_ok, ignoring vin_ok in REF, in ON or in RAIL_1V0, or keeping power_good in DROP each fails the bench (3 to 275 failures).

## Flow

`make seq-flow` (stock OpenROAD flow on sg13g2_stdcell, 5 % derate) routes with 0 violations. Worst setup slack is 623.29 ns (slow corner) and worst hold slack 0.126 ns (fast corner).
