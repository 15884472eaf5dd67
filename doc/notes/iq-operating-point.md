# Quiescent current: a wake that has not settled at 0.5 ms

The iq bench ran the whole macro from enable and averaged its supply currents from 520 to
559 us, voiding the run if a rail drifted by more than 0.5 mV in that window. On this design at
tt, 2.0 V and 27 C it voided every run: `signoff sim signoff/witra.toml iq --corner tt`
(schematic, trim code 7) gave

| time after start | vout_1v0 | vout_0v5 | 1.0 V gate | 0.5 V gate |
|---|---|---|---|---|
| 100 us | 0.9993 V | 0.349 V (ramping) | 1.668 V | 0.455 V |
| 213 us (power_good) | 0.9937 V | 0.5034 V | 1.769 V | 1.939 V |
| 400 us | 0.9844 V | 0.4941 V | 1.531 V | 1.871 V |
| 500 us | 0.9848 V | 0.4905 V | 1.427 V | 1.406 V |
| 559 us | 0.9862 V | 0.4923 V | 1.432 V | 1.415 V |

against a settled 0.9881 V and 0.4941 V. Both rails overshoot their light-load wake, their pass
devices are nearly off while only the divider and the bleed pull them down, and at no load the
loop then brings the gate back so slowly that the rail undershoots by about 0.5 % and is still
climbing at 559 us (1.1 mV in the window). The supply current in the window, 15.4 uA from vin,
held the rails' recharge, not the quiescent state.

## Cause

At no load the loop is an integrator of a few nA: the pair's error current charges C_z through
R_z (3.4 Mohm with its load-following shunt off), and the rail's own pole sits at the divider
and bleed currents. The wake overshoot (doc/notes/loop-wake-overshoot.md) is therefore bled
off over about half a millisecond. It stays within every row: power_good rose at 213 us with
both rails inside the window.

## Fix

Quiescent current is a DC figure, so benches/iq.sp now starts from the core's operating point:
the fixture of the dc bench with every enable high, the trim code from the command's own trim
search, no load, at the run's supply and temperature, with ngspice's transient fallback of the
operating point switched off. It then runs a 200 us transient from there and averages the
supply currents over its second half. A failed operating point stops the run, and the
transient voids it when vref, the reference current or a rail is out of place, when a rail
drifts by more than 0.5 mV, or when a power-good, ready or vin_ok flag falls, which is also
where a latch left between its states by the operating point would show. The sequencer's part
comes from benches/iq_logic.sp (doc/notes/seq-cells-timestep.md). The whole-macro wake stays in
cycle, wake_full and the mode benches.

| figure (tt, 2.0 V, 27 C, schematic) | value |
|---|---|
| vout_1v0, vout_0v5 | 0.9881 V, 0.4941 V |
| from vin | 12.79 uA |
| from vka, analog | 1.40 uA |
| sequencer cells, stand-in included | 1.12 uA |
| iq_ua | 15.31 uA (limit 20) |

The run is `signoff sim signoff/witra.toml iq --corner tt -j 1` and took 66 s, against more
than eight minutes for the whole-macro transient. The operating point alone gave the same
15.31 uA. The slow no-load recovery itself is a behaviour of the loop, recorded in
doc/notes/loop-wake-overshoot.md.
