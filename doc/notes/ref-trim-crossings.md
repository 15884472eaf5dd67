# ref: the trim at the passives crossings

## Failure

The trim is chosen at 27 C, vin 2.5 V and vka 1.2 V and then held. With each MOS corner run
against the other end of the passives, the trim search ran out of codes. signoff/passives.toml
holds both crossings (ff MOS with wcs passives, 3.3 V, vka 1.26 V; ss MOS with bcs passives,
1.8 V, vka 1.14 V; 70 C), and on the landed reference it gave (core extracted, run folder
/work/runs/i18/before):

| Figure | fast_mos_slow_passives | slow_mos_fast_passives |
|---|---|---|
| vout_1v0 at code 8, trim condition | 0.853 V | 1.168 V |
| trim code, residual | 15, 4.84 % | 0, 2.99 % |
| vout_1v0 after trim, 0 to 70 C, both supplies | 0.922 to 0.964 V | 1.025 to 1.039 V |
| vout_0v5 after trim | 0.461 to 0.482 V | 0.511 to 0.520 V |
| cycle: error of either rail at power_good | 7.01 % | 4.94 % |

power_good rose in both cycles, because both windows are taps of the same vref and move with it.

## Cause

vcore was the Vgs of an lv NMOS diode (xmn3) plus the drop of the beta multiplier's current on
a resistor chain. Changing one corner at a time on the schematic reference at code 8 (27 C,
vka 1.2 V, `python3 run.py` in /work/runs/i18/explore):

| Change from tt | vref at code 8 |
|---|---|
| lv MOS at ss, ff | +10.4 %, -10.4 % |
| hv MOS at ss, ff | +0.3 %, -0.3 % |
| rhigh at wcs, bcs (1700 and 1020 ohm/sq) | -4.0 %, +5.9 % |

The MOS term was the lv diode's threshold. The resistor term came from the diode's Vgs at a
current that follows 1/R, and from the core pair sitting in moderate inversion (its dV moved
from 62 to 67 mV over the resistor corners). The locked corners pair the two terms so that
they oppose (+6.6 % at ss with wcs, -4.8 % at ff with bcs), and the crossings add them (+16.7 %
and -14.8 %).

Codes 1 to 14 hold vref at code 8 within a factor of 1.0158^13, about +-10.2 %, and the step
cannot grow past 1.6 % without breaking the 0.8 % residual. Removing the resistor term alone
would leave +-10.4 % from the lv threshold, wider than the window before any mismatch. A
threshold-plus-PTAT voltage balanced for drift spreads about dVth / Vth0 over the process
corners, whatever the sizes, so the device type sets it. For a diode at 70 nA and W/L 0.5, ss
to ff: lv NMOS +-37 mV of 0.43 V, lv PMOS +-49 mV of 0.55 V, hv NMOS +-46 mV of 0.88 V, hv
PMOS +-52 mV of 1.07 V (/work/runs/i18/dev). Only the thick-oxide devices leave room for
mismatch, and the hv PMOS leaves no headroom under vka at 1.14 V.

## Fix

- The CTAT diode xmn3 is an hv NMOS, 6/12 um in two fingers.
- Four units of the core mirror (xmp3a to xmp3d) feed vbias. From vbias, 2 x 116 um of rhigh
  go to the diode and a divider of sixteen 87.5 um units (3.8 Mohm) goes to vss, tapped at
  10/16 for vcore. vcore stays at 0.364 V at tt, so the buffer, the string and the ready
  detector keep their levels. The diode carries what the divider leaves of four core currents,
  about 54 nA at tt, which rises about 1.5 %/K and balances the diode's slope with a 35 mV PTAT
  drop.
- The core pair keeps its gate area at four times the W/L (xmn1 12/6 um, xmn2 96/6 um), so its
  dV stays within 56.0 to 57.3 mV over the resistor corners. xmtail is one more unit of xmn1.
- The string and the trim step are unchanged.

The schematic prototype gave vref at code 8 within +3.9 / -3.9 % of tt at the locked corners and
+7.8 / -8.1 % at the crossings, a mismatch sigma of 1.03 % at tt (30 seeds, against 1.05 % for the
landed reference) and a box drift of 67, 75 and 83 ppm/C at tt, ss and ff.

## Figures after the fix

From the clean-clone CI of a872595 (core extracted), signoff/passives.toml and
signoff/witra.toml:

| Figure | fast_mos_slow_passives | slow_mos_fast_passives | tt, ss, ff |
|---|---|---|---|
| trim code, residual | 13, 0.19 % | 3, 0.33 % | 8, 5, 10; at most 0.74 % |
| vout_1v0 after trim, 0 to 70 C, both supplies and loads | 0.981 to 1.005 V | 0.992 to 1.011 V | 0.993 to 1.007 V |
| vout_0v5 after trim | 0.490 to 0.503 V | 0.495 to 0.505 V | 0.495 to 0.505 V (tt, 10 samples) |
| vref at ready, three start cases | 0.452 to 0.468 V | 0.446 to 0.555 V | 0.467 to 0.560 V |
| cycle: wake, error at power_good | 158.8 us, 1.10 % | 137.8 us, 2.10 % | at most 187.0 us, 1.42 % |
| trim codes with 10 mismatch samples at tt | | | 7 to 9 |

vref at code 8 on the extracted cell is 0.5037 V at tt, +3.4 % at ss and -4.3 % at ff
(signoff/core.toml). The drift box is 69.8, 76.5 and 68.5 ppm/C at tt, ss and ff, against 57.2,
159.5 and 44.3 ppm/C before, so ref_tc stays open. The cell grew from 406.8 x 296.5 um to
407.8 x 312.5 um (127,458 um2), the vka current from 0.55 to 0.66 uA at tt and the quiescent
current from 16.73 to 16.94 uA. `make crossings` (doc/crossings.md) gives vref at ready within
0.4 to 0.6 V at all five block crossings, 0.555 V at slow_mos_fast_passives where the lv diode
gave 0.603 V.

## On the way

- The hv diode with no divider balances near vcore = 0.8 V, which leaves the buffer's lv NMOS
  pair and the PMOS ready comparator no headroom at vka 1.14 V. Not built.
- The divider with the landed core pair (6/12 and 48/12 um): the resistor term grew to about
  3 % (the pair's dV 61.5 to 67.6 mV), and the crossings reached +9.6 and -8.9 %. The pair at
  four times the W/L cut it to 2 %.
- The trim search's first jump, when it asked for more than seven codes, ended the search on
  code 8 instead of trying the end of the range. On the landed reference the crossings' dc runs
  then reported code 8 and a residual of 14.7 and 16.8 %, which trim_code_inside read as met.
  The search now tries the end code first (tests/cases/trim_search.sp).
- The new reference's operating points needed the transient fallback more often, and after
  that fallback dc.sp's full-load point and line.sp's sweep came back at 0 V
  (bench-convergence.md, After a ramped fallback).
