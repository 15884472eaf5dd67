# model: trim search dead at tt and ff

## Failure

The model bench stopped in its first step at tt (`signoff sim signoff/witra.toml model --corner tt`, schematic). benches/trim.sp printed

    ERROR: reference dead during trim search, vref 0.00276224 V, vka current 1.17348E-06 A

at its first operating point (code 8, 27 C, vin 2.5 V, vka 1.2 V). The same search passed at ss (code 3) on the same netlists. A later run at ff, on the OTA then being changed in the working tree, stopped on the same line (vref 7.2 mV, vka current 2.8 uA). It also passed at tt with the earlier OTA (input pair 40 um, rz of 380 um and 741 um in the pass cells), so the op now settles in the reference's zero-current state at tt. The log shows that gmin stepping failed and source stepping found that state.

## Fix

The shared trim deck was fixed for every bench that runs it. The reference got a 10 Mohm
pull-down on its start-up node, which removes the dead state from DC (ref-dc-zero-state.md),
and benches/fixture.inc starts Newton near the running state and sets the convergence options
of bench-convergence.md. With the nodesets alone, before the pull-down, the model bench already
ran at tt (trim code 8, model 126.0 us against 124.5 us for the transistors, 1.3 %,
`signoff sim signoff/witra.toml model --corner tt`, schematic).
