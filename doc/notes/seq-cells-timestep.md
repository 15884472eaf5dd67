# witra_seq: standard-cell netlist stops on a clock edge

A transient of build/seq/witra_seq_cells.sp alone (benches/blocks/seq_cells_iq.sp) stops with "Timestep too small ... trouble with node clk" between 0.9 and 12 us. The cause is not found yet, and the deck does not complete.

What the runs show:
- Every stop falls in the middle of a clock edge, rising or falling, with the step cut to about 1e-21 s.
- The named node is only the first node in ngspice's order that fails the convergence test. It is clk in every deck, and clkb when a buffer drives clk, so it does not locate the fault.
- The stop is deterministic. With method=gear and reltol=1e-4 the deck stops at 0.886 us with itl4 at 10 or at 50, so more Newton iterations do not help. This points to a discontinuity in some device's current or charge rather than slow convergence.
- Plain pulse sources in series stop as the behavioural clock source did, so the source is not the cause. Default options (trapezoidal, reltol 1e-3) reach 2.19 us before stopping.
- With the KLU solver the operating point fails and reports a singular matrix at the internal gate node (GP) of a PSP instance in a nand2b_1 (x54.xn1).
- A single dfrbpq_1 toggling at 20 MHz through 1 kohm runs 5 us without a stop.

Next we will bisect the netlist by cell type, and compare the PSP internal gate node with rfmode and the gate-resistance parameters, before any option is changed.
