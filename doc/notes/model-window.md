# Power-good window in the model

At a light-load wake each rail overshoots. Once the pass device is off, only the bleed pulls
the rail down, so it falls at its bleed current into its capacitor (0.39 uA into 10 nF on the
0.5 V rail at ss, 0.039 mV/us). Each rail is good above the 95 % tap and below its over-voltage
trip on vhi. A rail that peaks over the trip holds pg low until it has fallen under the
release level, and the sequencer's settling count starts only then. At ss this costs the wake
about 40 us (cmp-chatter.md).

## Model

model/witra_model.sv follows these equations for each rail:

- once its start delay has passed, the rail charges its capacitor at the limit current up to
  the knee, then settles to its final value with one time constant;
- a rail that overshoots goes to its peak instead and then falls at its bleed current until it
  reaches its regulated value (vref on the 0.5 V rail, vref over the divider ratio on the
  1.0 V rail);
- its over-voltage comparator sets above a trip and clears below a release level, both as
  ratios to vhi (vhi is REF_VHI_RATIO times vref);
- pg is the power-good comparator, after its delay, and not over-voltage.

| Parameter | Bench | Reading |
|---|---|---|
| REF_VHI_RATIO | benches/model/ref.sp | vhi over vref, settled |
| over-voltage trips on a ramp | benches/model/ref.sp | the 0.5 V rail's comparator on its own sink, with vhi offset from -1.2 % to +0.6 % and back at 0.01 %/us |
| enable edges | first model wake | on the parameters of benches/model/rails.sp, windows open |
| start, charge, knee, peak, final value | benches/model/sequenced.sp | both rails enabled at those edges |
| RAIL_*_BLEED_A | benches/model/sequenced.sp | fall over 30 us from 10 us after the peak, times the capacitor |
| OV_*_RISE_RATIO, OV_*_FALL_RATIO | benches/model/sequenced.sp | rail voltage where its own comparator set and cleared, over vhi; the ramp's trips where it did not switch |

No parameter comes from the transistor wake, and none is set per corner. The first model wake
only places the enables of sequenced.sp. It runs with the windows open, because rails.sp holds
each rail for up to 160 us after its enable, and its values after the knee are not those of a
sequenced wake.

## Why the first attempt failed

We saved the comparator and reference nodes in copies of the ss wake deck and of rails.sp
(runs `/work/runs/model/dbg`, schematic, trim code 5) and found three causes.

- The trip was read on a triangle of 1 mV/us, which put it at 0.5181 V at ss. The comparator
  runs on a few nA and is slow near its trip. On the ramp of 0.01 %/us
  it trips at 0.5151 V (0.9990 of vhi) and clears at 0.5135 V (0.9960). The old rails.sp
  had the hold all along: its own over_0v5 is set from 158.1 to 197.6 us.
- rails.sp enables the 0.5 V rail 90 us after the 1.0 V rail. The sequencer enables it 1.8 us
  after pg_1v0, while the 1.0 V rail is still at the top of its ramp (1.0125 V, on its way to a
  1.0214 V peak). sequenced.sp, on the sequencer's edges and without rshunt (next point),
  peaks at 0.51496 V, against 0.51538 V in rails.sp and 0.51500 V in the macro. On the edges
  alone, with rshunt kept, it peaked at 0.51514 V.
- rails.sp, like benches/fixture.inc, sets rshunt=1e12. With it the 1.0 V rail at ff peaks at
  +5.1 % and stays 4 % high, so the window holds it for hundreds of microseconds (the 721 us
  of the first attempt). Without it the same bench peaks at +0.1 %, as the macro does.

Runs `/work/runs/model/seqff` and `/work/runs/model/fvt` (trim code 9, schematic):

| sequenced.sp at ff, options | 1.0 V peak |
|---|---|
| reltol 1e-4, rshunt 1e12, vntol 1e-4 (as rails.sp) | 1.0514 V |
| reltol 1e-4, rshunt 1e12 | 1.0514 V |
| reltol 1e-5, rshunt 1e12, vntol 1e-4 | 1.0514 V |
| reltol 1e-3 | 1.0008 V |
| reltol 1e-4 | 1.0010 V |
| reltol 1e-4, vntol 1e-4 (as kept) | 1.0010 V |
| reltol 1e-5 | 1.0011 V |
| macro wake, wake.sp (reltol 1e-3, no rshunt) | 1.0010 V |

A shunt of 1 pA/V on every node decides which way the 1.0 V limit detector starts at the
enable edge. This is the race described in loop-wake-overshoot.md, and it has no designed
margin. sequenced.sp carries no rshunt, as in the whole-macro decks, but which state the
silicon takes at ff is not settled by these runs. It keeps vntol=1e-4, because without it the
operating point failed at ss with the planted pass_1v0 fault applied.

## The trip at ss is marginal

At ss the 0.5 V rail peaks 0.1 mV under the ramp's trip. The comparator still sets, about
7 us after the peak, because vhi dips by 0.6 mV while the 0.5 V loop starts and the comparator
integrates its overdrive. In sequenced.sp it set with the rail at 0.51470 V (0.9983 of vhi) and
cleared at 0.51359 V (0.9961). In the macro it set at 0.51475 V and cleared at 0.51360 V. The
model therefore takes each rail's trips from its own comparator in sequenced.sp. The margin is
small: the model's rail peaks 0.26 mV over the level where the comparator set, and without the
hold the wake would be about 40 us shorter.

## Results

`signoff sim signoff/witra.toml model --corner CORNER -j 1` on the schematic, runs in
/work/runs/model/CORNER_v6:

| Corner | Model | Transistors | model_wake_up | Before |
|---|---|---|---|---|
| tt | 111.98 us | 112.75 us | 0.69 % | 0.69 % |
| ss | 173.70 us | 177.60 us | 2.20 % | 22.9 % |
| ff | 91.67 us | 91.66 us | 0.004 % | 6.82 % |

At ss the 0.5 V rail is 0.51306 V at power_good in both. At tt and ff neither rail reaches its
trip (the 0.5 V rail peaks 2.7 mV and 2.1 mV under it). sequenced.sp adds 35 to 60 s to each
model run, and the ramp lengthens ref.sp from 280 to 410 us of simulated time.

With the planted pass_1v0 fault (tests/faults/pass_1v0_limit_sense.patch) applied to a copy of
the tree, `signoff sim signoff/witra.toml model_predict --corner ss` predicts 290.9 us against
173.7 us without it, so model_wake_predicted is missed as it should be (runs
/work/runs/model/fault_predict_ss2 and /work/runs/model/predict_ss). The
same copy predicts 198.7 us at tt and 162.8 us at ff, under the limit, so the fault is caught
at ss alone.

The regulated value leaves out each loop's systematic offset (vfb sits about 5 mV above vref
at tt). A rail reaches it only long after power_good, so no figure above depends on it.
