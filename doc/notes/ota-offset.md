# 0.5 V rail offset after trim

The trim search sets the code that brings the 1.0 V rail to 1.000 V at 27 C. The reference therefore moves to cancel the 1.0 V OTA's offset and the divider's ratio error, and the 0.5 V rail, which follows vref with unity feedback, carries that shift plus its own OTA's offset:

vout_0v5 - 0.5 V = Vos(0.5 V OTA) - Vos(1.0 V OTA) + 0.5 V x (divider ratio error) + half a trim step at most

The reference's own spread and its tap string cancel in the trim, apart from the size of the step.

## Failure

The first cut gave vout_0v5 after trim from 0.490 to 0.519 V with a sigma of 8.5 mV (`signoff sim signoff/witra.toml dc --corner tt`, 10 samples, schematic), which is about 5 % at 3 sigma against the 2 % static budget of the architecture. The 1.0 V rail after trim was within 0.994 to 1.007 V, so the trim itself worked.

The offset of a folded cascode is the pair's Vth mismatch plus that of the folding sinks and the PMOS mirror, each scaled by its gm over the pair's gm. With the kit's Vth matching (7 mV um for sg13_hv_nmos, 4.5 mV um for sg13_hv_pmos) and the operating points of the first cut at tt:

| Source (1 sigma, referred to the rail) | First cut | Now |
|---|---|---|
| pair, 1.0 V OTA | 1.4 mV (10u/2u, gm/Id 11) | 0.7 mV (20u/4u) |
| folding sinks, 1.0 V OTA | 4.1 mV (5.4u/2u, gm 1.4x the pair's) | 0.6 mV (10u/15u, gm 0.8x) |
| PMOS mirror, 1.0 V OTA | 0.6 mV (4u/2u) | 0.6 mV (4u/2u) |
| 1.0 V OTA total | 4.4 mV | 1.1 mV |
| 0.5 V OTA total (same cell at 0.5 uA) | 4.3 mV | 1.1 mV |
| divider midpoint (four rhigh units) | 1.9 mV (0.5u/77u) | 0.5 mV (2u/328u) |
| rail, root sum of squares | 6.5 mV | 1.7 mV |

A fixed-vref mismatch sweep of both loops at tt (60 samples, schematic, ideal trim) measured 4.1 mV and 4.6 mV for the two OTAs and 1.9 mV for the divider on the first cut, and 0.6 mV, 0.9 mV and 0.4 mV with the sinks and divider of this cut, a 40u/4u pair and an 8 um mirror. The pair and the mirror were brought back afterwards (see below), so the table above is estimated from the operating points for the sizes kept.

## Fix

- The sinks went to W/L 0.67 at 150 um2 each. They now run in strong inversion, so they add less current error per millivolt, and their Vth sigma falls from 2.1 mV to 0.57 mV. Their diode has the same length, and f1 stays below 0.55 V at ss.
- The NMOS bias leg runs at ib/4 with a longer rn, so the OTA stays within its current budget (5.0 uA at 1 uA of ib and 2.5 uA at 0.5 uA, tt).
- The pair is 20u/4u in four fingers per side.
- A 40u/4u pair and an 8 um PMOS mirror measured better (0.6 mV and 0.9 mV per OTA). Both were stepped back while we chased operating-point failures of the dc testbench, which then turned out to follow any small change of the OTA rather than these sizes (see below). They can be restored once the testbench is fixed.
- The divider units are 2 um wide, which takes the ratio error from 0.2 % to 0.05 % of vout.

## Budget for the 0.5 V rail

Static error at the locked conditions, tt, after trim (limit 2 %, 10 mV):

| Source | Budget |
|---|---|
| half a trim step (1.25 % step) | 3.1 mV |
| both OTAs and the divider at 3 sigma | 5.0 mV |
| reference and offset drift over 0 to 70 C, vin and vka | 1.2 mV |
| load from 0 to 50 uA | 0.1 mV |
| total | 9.4 mV (1.9 %) |

The drift line is read from the unsampled runs of the dc testbench at code 8, where vout_0v5 stays within 0.4994 to 0.5011 V.

## Whole-macro check

`signoff sim signoff/witra.toml dc --corner tt` on this cut (schematic) is only partly valid:

| Samples | Result |
|---|---|
| unsampled, all 8 conditions | vout_1v0 0.9987 to 1.0022 V, vout_0v5 0.4993 to 0.5011 V, code 8 |
| 1, 3, 8, 10 | vout_1v0 0.9964 to 1.0038 V, vout_0v5 0.4966 to 0.5052 V |
| 2, 4, 7, 9 | no figure, reference in its zero-current state during the trim search |
| 5, 6 | codes 2 and 1 after failed operating points in the trim search, so vout_1v0 0.91 to 0.95 V |

The four good samples sit within 1.1 % on the 0.5 V rail, inside the budget above.

## Open points

- The dc testbench's operating point is fragile. With nodesets on the rails alone, plain Newton fails on every operating point of the trim search, and when gmin stepping also fails, source stepping brings the self-biased reference up in its zero-current state. Which runs fail moves with small changes in the OTA sizes, so the OTA cannot be sized around it. The trim search also keeps going after a failed operating point and picks a wrong code. Both need a fix before this cut can be judged on the mismatch rows. The nodesets on the reference's bias nodes now in the fixture mend samples 4 and 5 on rerun, but samples 2, 7 and 9 still land in the zero-current state, so a pull-down on the reference's kick node (or a transient start) is still needed.
