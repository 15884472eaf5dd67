# witra_seq: standard-cell netlist stops on a clock edge

A transient of build/seq/witra_seq_cells.sp alone (benches/blocks/seq_cells_iq.sp) stops with "Timestep too small ... trouble with node clk" between 0.9 and 12 us. The cause is not found yet, and the deck does not complete.

What the runs show:
- Every stop falls in the middle of a clock edge, rising or falling, with the step cut to about 1e-21 s.
- The named node is only the first node in ngspice's order that fails the convergence test. It is clk in every deck, and clkb when a buffer drives clk, so it does not locate the fault.
- The stop is deterministic. With method=gear and reltol=1e-4 the deck stops at 0.886 us with itl4 at 10 or at 50, so more Newton iterations do not help. This points to a discontinuity in some device's current or charge rather than slow convergence.
- Plain pulse sources in series stop as the behavioural clock source did, so the source is not the cause. Default options (trapezoidal, reltol 1e-3) reach 2.19 us before stopping.
- With the KLU solver the operating point fails and reports a singular matrix at the internal gate node (GP) of a PSP instance in a nand2b_1 (x54.xn1).
- A single dfrbpq_1 toggling at 20 MHz through 1 kohm runs 5 us without a stop.

## Three recorded attempts

Each attempt runs build/seq/witra_seq_cells.sp (23 flops, schematic) at tt.

| Attempt | What was tried | Result |
|---|---|---|
| 1 | benches/blocks/seq_cells_iq.sp with `rshunt=1e12` added to method=gear, reltol=1e-4, so that every node, the PSP internal ones included, has a DC path | passed the old stop at 0.886 us and reached 2.19 us in 9.5 CPU minutes without a stop. It was stopped there, because at that rate the 12 us deck would take about an hour. |
| 2 | the same deck with `rshunt=1e12` and reltol=1e-3 | completed in 13 CPU minutes. seq_iq_ua = 0.875 uA from vka in ON over nine bench-clock periods. |
| 3 | benches/iq.sp (whole macro, 200 us) with this netlist in place of the co-simulated one, and `rshunt=1e12` | stopped at 7.52 us with "Timestep too small ... trouble with node vin", on the first edges of ref_en after en rose at 5 us (`signoff sim signoff/witra.toml iq --corner tt -j 2`, with benchrun pointed at the cells netlist) |

benches/blocks/seq_cells_iq.sp now carries the options of attempt 2, so it completes as a cross-check of the stand-in below. The shunt removes the stop in the logic alone, which points at the floating internal gate node reported by KLU. In the whole macro the stop moves to the first enable edge, and attempt 2 shows that even a working deck would cost about 4 s of CPU per clock edge, or more than 30 minutes for the 200 us iq run.

## Stand-in in the iq bench

The iq command adds the sequencer's cells to the analog core's operating point (see
iq-operating-point.md). benches/iq_logic.sp runs one sg13g2_dfrbpq_1 on the bench clock with
its own supply source (D and RESET_B high, as in ON), the kit's clock input buffer, and the ten
static input and output buffers of netlist/witra_seq_cosim.sp at their ON levels.
scripts/benchrun.py multiplies the flop's average current by the flop count of
build/seq/witra_seq_cells.sp and reports it as iq_flop_standin_ua.

| figure (tt, 2.0 V, 27 C, schematic, `signoff sim signoff/witra.toml iq --corner tt`) | value |
|---|---|
| iq_analog_ua | 14.19 |
| iq_flop_standin_ua (23 x 47.2 nA) | 1.08 |
| iq_clock_buffer_ua | 0.035 |
| iq_logic_ua (stand-in, clock buffer and static buffers) | 1.12 |
| iq_ua | 15.31 |

The stand-in is about 0.2 uA above the whole netlist of attempt 2 (0.875 uA), because the iq
deck drives the clock with 5 ns edges against 2 ns there. It is an estimate from one flop, not
the synthesised netlist.
