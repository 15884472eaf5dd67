# ref: core started from leakage with the start-up branch cut

## Failure

The first core used sg13_lv NMOS for the beta-multiplier pair. With the injector (xmkick) removed, the startup bench still passed at tt (ready after 33 us, vref_at_ready 0.495 V, sim.sh tt benches/startup.sp, schematic). The lv NMOS leaks about 0.4 nA at Vgs = 0 for W/L = 0.5, and the pair has a loop gain of 8 at low current, so the zero-current state is unstable and the start-up branch proved nothing.

## Fix

- The pair (xmn1, xmn2) and the buffer tail are sg13_hv NMOS, which leak about 14 fA at the same size.
- A weak lv NMOS held off (xmleak, W/L = 0.15/10) sinks the lv PMOS mirror leakage from nbias. It takes about 10 pA, under 0.1 % of the core current at 70 C.

With the injector removed, ready now never rises in any of the three cases (sim.sh tt benches/startup.sp, schematic), and with it the bench passes.
