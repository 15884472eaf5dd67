# Soft start and the 1.0 V discharge

Each rail's OTA has a third input PMOS, xmp_ss, in parallel with the reference side of its pair
(drain f2, source and well on the tail, gate on the port ss). The side that takes more current
is the one with the lower gate, so the loop holds its feedback node near the lower of ss and
vref. A PMOS mirror from the OTA's bias diode sources ib/16 into ss, where a softstart cell
(netlist/softstart.sp) holds C_ss. While the rail is disabled C_ss is switched off ss and
follows the rail's feedback node (vfb on 1.0 V, vout_0v5 on 0.5 V) through 10 Mohm, so a rail
that is still charged restarts its ramp from where it sits, and ss itself is tied to vss. Once
enabled, ss rises linearly and is clamped about 0.9 V above the feedback node, far above vref,
where xmp_ss is off. (Until this landing the hold was a plain switch from ss to the feedback
node and ss topped out near vin; softstart-hold-kick.md has why that changed. The figures below
were taken on that earlier cell.)

## What sets the ramp

The ramp is ib/16 into C_ss. ib is vref across rhigh, and the 1.0 V current limit is a Vth
across rhigh, so slope and limit move together over the resistor corners. They part with Vth,
which is lowest with fast MOS. C_ss is a MIM capacitor, 76 um square on 1.0 V and 31 um on
0.5 V. Figures from `scripts/sim.sh CORNER /work/runs/loops/benches/char_1v0.sp` (operating
point with ss forced to 0.3 V and the rail to half its target, extracted OTA and divider, run
folders `/work/runs/loops/chx_*`):

| Case | ib/16, 1.0 V OTA | Current limit | 1.0 V ramp with 500 uA, of the limit | ib/16, 0.5 V OTA | 0.5 V pass at gate 0.15 V | 0.5 V ramp with 50 uA, of the pass |
|---|---|---|---|---|---|---|
| tt | 75 nA | 3.36 mA | 0.66 | 37 nA | 864 uA | 0.35 |
| ss, 0 C, 1.8 V | 58 nA | 2.84 mA | 0.61 | 28 nA | 287 uA | 0.79 |
| ff, 70 C, 3.3 V | 107 nA | 4.27 mA | 0.76 | 52 nA | 1766 uA | 0.26 |
| ff, wcs, 0 C, 3.3 V | 62 nA | 2.24 mA | 0.80 | 31 nA | 2027 uA | 0.11 |
| ff, bcs, 70 C, 1.8 V | 106 nA | 4.32 mA | 0.74 | 52 nA | 377 uA | 1.20 |
| ss, bcs, 70 C, 1.8 V | 101 nA | 4.22 mA | 0.73 | 49 nA | 270 uA | 1.58 |

On the 0.5 V rail the slope follows rhigh but the pass does not, so with fast resistors at 70 C
and 1.8 V the ramp asks for more than the pass gives. The loop then saturates until the rail
catches up with ss.

## Handover

xmp_ss is one 2.5/4 um finger, an eighth of xmp2, and leaves under 0.1 % of vref once ss is
150 mV above vref. Its offset against xmp1 is about 150 mV at the feedback node, so a discharged
1.0 V rail first rises on the current limit with C_z held, and the loop takes it over near 90 %
and follows ss from there. A ramp under the loop from the first microsecond overshot more,
because C_z followed the gate down (loop-soft-start-cz.md). The plan's claim that the limit
never acts in an ordinary wake therefore does not hold, and the limit, the C_z precharge and the
hold all stay as they were.

Block wake, extracted OTA, `/work/runs/loops/w1set.sh` and `w5set.sh` (`scripts/sim.sh CORNER
benches/blocks/ldo_RAIL_wake.sp RUNDIR NETLISTS -- iop=LOAD`), peak against the enabled
operating point, wake to 95 % after enable:

| Rail, load | tt | ss | ff |
|---|---|---|---|
| 1.0 V, 0 uA | 46.1 us, +0.77 %, 3.66 mA | 63.0 us, +0.54 %, 3.10 mA | 30.9 us, +1.02 %, 4.59 mA |
| 1.0 V, 500 uA | 51.3 us, +0.06 %, 3.66 mA | 69.6 us, +0.00 %, 3.10 mA | 35.3 us, +0.09 %, 4.59 mA |
| 0.5 V, 0 uA | 17.0 us, +1.28 %, 0.30 mA | 19.7 us, +1.02 %, 0.29 mA | 14.1 us, +2.40 %, 0.37 mA |
| 0.5 V, 50 uA | 21.2 us, +0.80 %, 0.31 mA | 23.2 us, -0.02 %, 0.31 mA | 17.1 us, +1.39 %, 0.38 mA |

Each cell gives the wake, the peak and the peak input current. The 1.0 V rows are run tag x1
(extracted OTA, C_ss 74 um, before C_ss went to 76 um), the 0.5 V rows run tag w2 (the same
OTA as a schematic). The input current peaks at the enable edge, where the 1.0 V rail runs on
its current limit. The 0.5 V rail has no limit and no C_z hold, and its light-load peak at ff
is still over 2 %.

## Discharge on the 1.0 V rail

A 5 Mohm sense divider in pass_1v0 (rhigh, 2 um wide, 0.2 uA at 1.0 V) has its tap at 0.985 of
half the rail. An ovcmp instance in witra_core (xdc1, on the reference's seventh sink ib_cmp7)
compares the tap with vref and drives a 1.8/4 um lv NMOS (the discharge cell at a wider
width) with its gate at vka, about 70 uA at 1.0 V. benches/blocks/discharge_1v0.sp sweeps a
copy of the rail slowly through the set and release levels and, in the same sample, takes the
regulation point from an enabled 1.0 V rail with its own OTA, divider and soft start.

`/work/runs/loops/dis1.sh TAG CORNER [SEEDS]` runs it through `scripts/sim.sh` on the extracted
OTA and divider (run folders `/work/runs/loops/d1_TAG_CORNER[_SEED]`). Levels are against twice
vref, and the margin is the release less the regulation point of the same sample:

| Case | Set | Release | Regulation point | Margin | Sink at +1.7 % |
|---|---|---|---|---|---|
| tt | +1.16 % | +0.73 % | -0.00 % | 0.73 % | 71 uA |
| ss | +1.06 % | +0.77 % | -0.00 % | 0.77 % | 64 uA |
| ff | +1.31 % | +0.91 % | +0.00 % | 0.91 % | 72 uA |
| tt, 10 mismatch samples | +0.93 to +1.34 % | +0.53 to +0.93 % | -0.39 to +0.45 % | 0.24 to 1.14 % | 71 uA |
| ss, 5 mismatch samples | +0.93 to +1.24 % | +0.66 to +0.97 % | -0.33 to +0.30 % | 0.36 to 1.20 % | 64 uA |

The regulation point is untrimmed here, but the trim moves vref under both the loop and the
comparator, so the margin is the same after trim. The ff samples and the rest of ss were not
run here. The rows discharge_1v0_release_mismatch and discharge_1v0_set_mismatch in
signoff/witra.toml hold these at tt, ss and ff over ten samples each. The comparator's output
falls slowly through mid-rail at its release (its gain stage runs at ib/16), and in some samples
dis crosses vka/2 three times within 0.5 us there, so the bench prints dis_edges but no row
holds it.

At tt the 70 uA sink takes the rail down by 0.7 mV a microsecond, so a +2 % tail at no load is
back at the release in about 18 us.

## Whole macro

`signoff sim signoff/witra.toml cycle --corner CORNER --at temp=T -j 1 --out
/work/runs/loops/c2_CORNER` (ref, ota and div extracted, every other cell from its schematic).
The trim leaves the rail about 1.1 % high at tt and ff, so the peaks are also given against each
rail's own reading at full load (299.5 us) in brackets:

| Corner | Trim code | Wake-up | Error at power_good | Settled error | 1.0 V wake peak | 0.5 V wake peak | Release peak | Inrush |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 8 | 135.4 us | 1.81 % | 1.89 % | +1.81 % (+0.74 %) | +2.42 % (+1.42 %) | +2.93 % | 3.81 mA |
| ss, 0 C | 5 | 181.5 us | 1.67 % | 1.29 % | +1.02 % (+0.63 %) | +1.67 % (+1.57 %) | +2.29 % | 3.17 mA |
| ff, 70 C | 10 | 112.8 us | 2.63 % | 2.10 % | +2.31 % (+0.98 %) | +3.99 % (+2.76 %) | +3.16 % | 4.74 mA |
| ss, 70 C | 5 | 162.0 us | 0.27 % | 0.73 % | +0.45 % (+0.90 %) | +0.90 % (+1.43 %) | +1.75 % | 3.32 mA |

Before these changes the same bench gave 127.6, 156.5 and 93.2 us of wake-up with 2.66, 2.13 and
2.36 % at power_good at tt, ss and ff (wake-discharge.md), and 208.1 us with 3.67 % at ss and
70 C (run `/work/runs/loops/base_cycle_ss70` on ef6b21f). The 1.0 V rail's release peak now
ends at the discharge's release level instead of bleeding down, which is what brought the
settled error down at tt and ss.

Loop and input-rail benches on the same netlists, `signoff sim signoff/witra.toml BENCH
--corner CORNER -j 1` (extracted ref, ota and div), with ss at the top of its ramp:

| Bench | tt | ss | ff | Run |
|---|---|---|---|---|
| ac_1v0, phase margin at 0 / 500 uA | 71.3 / 67.0 deg | 74.4 / 71.7 deg | 65.2 / 65.5 deg | `/work/runs/loops/ac2` |
| ac_0v5, phase margin at 0 / 50 uA | 73.0 / 73.0 deg | 73.2 deg at 0 uA, no value at 50 uA | 71.4 to 72.3 deg | `/work/runs/loops/ac2` |
| vin_late, error at power_good, 1.0 V and 0.5 V excursion | 2.17 %, 1.76 %, 2.51 % | not run | not run | `/work/runs/loops/vl_tt` |

At ss the full-load operating point of ac_0v5 put vout_0v5 at 1.76 V, with vref at 0.503 V and
vout_1v0 at 1.006 V, and the bench stopped on it. vin_late_range_0v5, missed at every corner
before (4.29 to 5.50 %), is met at tt; the reason was not examined, and the other corners were
not run.

## Open

- The wake peaks are above the +0.5 % aimed at: up to +1.0 % on the 1.0 V rail and +2.8 % on
  the 0.5 V rail (ff), both from C_z at the handover (loop-soft-start-cz.md).
- At ff the error at power_good (2.63 %) and the settled error (2.10 %) miss the 2 % aimed at,
  though both are inside the 3 % rows. The 0.5 V rail's peak sets the first.
- The 0.5 V ramp asks for more than its pass gives with fast resistors at 70 C (table above).
- The wake-up at ss and 0 C grew by 25 us, because the 1.0 V rail follows ss for its last part.
- ac_0v5 at ss gave no value at full load (false operating point above). step, step_0v5 and
  kick were not run on these netlists, nor vin_late at ss and ff, nor the block benches at the
  crossing of ss MOS with bcs passives.
- The discharge's mismatch samples at ff were not run.
