# model: trim search dead at tt and ff

## Failure

The model bench stopped in its first step at tt (`signoff sim signoff/witra.toml model --corner tt`, schematic). benches/trim.sp printed

    ERROR: reference dead during trim search, vref 0.00276224 V, vka current 1.17348E-06 A

at its first operating point (code 8, 27 C, vin 2.5 V, vka 1.2 V). The same search passed at ss (code 3) on the same netlists. A later run at ff, on the OTA then being changed in the working tree, stopped on the same line (vref 7.2 mV, vka current 2.8 uA). It also passed at tt with the earlier OTA (input pair 40 um, rz of 380 um and 741 um in the pass cells), so the op now settles in the reference's zero-current state at tt. The log shows that gmin stepping failed and source stepping found that state.

## Fix

Not fixed in the model bench, because it runs the shared trim deck unchanged, as the cycle bench does. The cycle bench runs the same trim deck at tt, so it stops there as well. A `.nodeset` on the reference core (xdut.xref.nbias, xdut.xref.pbias) in benches/fixture.inc, next to the rails' nodeset, is the likely fix and must be checked on the mismatch samples of the dc bench as well.
