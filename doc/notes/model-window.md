# Power-good window in the model

At a light-load wake each rail overshoots. Once the pass device is off, only the bleed pulls
the 1.0 V rail down, so it falls at its bleed current into its capacitor. The 0.5 V rail
overshoots further (+3.4 % of vref at tt in sequenced.sp), and its over-shoot discharge brings it
back. A comparator (xdc5, an ovcmp) compares the bleed's 98.5 % tap with vref and turns on a
9 uA sink (xdis5) above about +1.4 % of vref and off below about +1.1 %. The 0.5 V rail
therefore falls at the sink and bleed currents into its 10 nF from the peak to the discharge's
clear level, and at the bleed alone below it.

Each rail is good above the 95 % tap and below its over-voltage trip on vhi. A rail that peaks
over the trip holds pg low until it has fallen under the release level, and the sequencer's
settling count starts only then (cmp-chatter.md).

## Model

model/witra_model.sv follows these equations for each rail:

- once its start delay has passed, the rail charges its capacitor at the limit current up to
  the knee, then settles to its final value with one time constant;
- a rail that overshoots goes to its peak instead and then falls at its bleed current until it
  reaches its regulated value (vref on the 0.5 V rail, vref over the divider ratio on the
  1.0 V rail);
- the 0.5 V rail's discharge comparator sets above a set level and clears below a clear level,
  both as ratios of the rail to vref, and while it is set the rail falls at the sink current
  as well, once the pass device is off;
- the sink current is interpolated linearly between its values at the clear level and at the
  peak;
- its over-voltage comparator sets above a trip and clears below a release level, both as
  ratios to vhi (vhi is REF_VHI_RATIO times vref);
- pg is the power-good comparator, after its delay, and not over-voltage.

| Parameter | Bench | Reading |
|---|---|---|
| REF_VHI_RATIO | benches/model/ref.sp | vhi over vref, settled |
| over-voltage trips on a ramp | benches/model/ref.sp | the 0.5 V rail's comparator on its own sink, with vhi offset from -1.2 % to +0.6 % and back at 0.01 %/us |
| discharge trips on a ramp | benches/model/ref.sp | the discharge comparator on its own sink (ib_cmp6), loaded with its sink, on the same offset ramp applied to vref |
| enable edges | first model wake | on the parameters of benches/model/rails.sp, windows open, no discharge |
| start, charge, knee, peak, final value | benches/model/sequenced.sp | both rails enabled at those edges |
| RAIL_1V0_BLEED_A | benches/model/sequenced.sp | fall over 30 us from 10 us after the peak, times the capacitor |
| OV_*_RISE_RATIO, OV_*_FALL_RATIO | benches/model/sequenced.sp | rail voltage where its own comparator set and cleared, over vhi; the ramp's trips where it did not switch |
| DIS_RISE_RATIO, DIS_FALL_RATIO | benches/model/sequenced.sp | rail voltage where the discharge comparator set and cleared, over vref; the ramp's trips over the tap's ratio (tap over rail, settled) where it did not switch |
| DIS_SINK_LOW_A, DIS_SINK_HIGH_A | benches/model/discharge.sp | xdis5's cell with its gate at vka, at the clear level and at the peak of sequenced.sp |
| RAIL_0V5_BLEED_A | benches/model/discharge.sp | current into pass_0v5, disabled, at the clear level |

No parameter comes from the transistor wake, and none is set per corner. The sink current and
the tap are read through the cells themselves (discharge.sp, pass_0v5.sp), so a resized sink or
tap reaches the model without an edit. The first model wake only places the enables of
sequenced.sp. It runs with the windows open, because rails.sp holds each rail for up to 160 us
after its enable, and its values after the knee are not those of a sequenced wake.

## Discharge

Two features of the transistor run decide how the levels are read.

- The discharge comparator runs on a few nA and lags the rail on its way up. It sets at the
  peak, and it is the sink that ends the rise, in sequenced.sp at tt (104.01 us for both) and in
  the macro wake at tt (114.70 us, 114.69 us peak, in a copy of wake.sp that saves the
  comparator nodes, run /work/runs/model2/dbg_tt), and 0.3 us after the peak at ss. A set level
  read at the rail is then the peak itself, which the model's rail may miss by a few microvolts
  because its vref comes from ref.sp. Where the comparator set at or after the peak, the model
  takes the ramp's level, kept 0.1 mV under the peak. A set a few ns before the peak's sample
  with the rail within 0.1 mV of the peak counts as at the peak (model-temperature.md). This
  changes nothing in the wake, because the model applies the sink only once the pass device is
  off, from the peak.
- The comparator also lags the fall of about 0.95 mV/us under the sink, so the discharge clears
  far under the designed +1.1 %. At tt it cleared at 0.5067 V (1.0018 of vref) in sequenced.sp
  and at 0.5068 V in the macro. The clear level is read at the rail for that reason, and it
  holds the lag at exactly the fall rate of the wake.

At tt and ss the clear is under the loop's own value (sequenced.sp ends at 0.5081 V at tt), so
the loop turns the pass device on again and the rail comes back up to about 0.5102 V, which is
where power_good finds it in the macro. The model leaves this recovery out, and its 0.5 V rail
at power_good is 2 to 4 mV lower than the transistors' (table below). The fall that
sequenced.sp reads after the clear is this recovery and not the bleed (0.31 uA at tt, 0.10 uA at
ss, against 0.51 uA into pass_0v5 at tt). The model therefore takes the 0.5 V rail's bleed from
discharge.sp.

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

## Results

`signoff sim signoff/witra.toml model --corner CORNER -j 1`, with ref, ota and div simulated
from their extraction and every other cell from its schematic, runs in /work/runs/model2/v2_CORNER:

| Corner | Model | Transistors | model_wake_up | 0.5 V rail at power_good, model and transistors |
|---|---|---|---|---|
| tt | 126.82 us | 127.60 us | 0.61 % | 0.5062 V, 0.5102 V |
| ss | 154.16 us | 156.51 us | 1.50 % | 0.5028 V, 0.5052 V |
| ff | 94.01 us | 93.22 us | 0.84 % | 0.5104 V, 0.5117 V |

The discharge parameters of the same runs:

| Corner | Set, rail over vref | Clear, rail over vref | Sink at clear and peak | 0.5 V bleed | 0.5 V peak |
|---|---|---|---|---|---|
| tt | 1.0155 (ramp) | 1.0018 | 9.38, 9.55 uA | 0.508 uA | 0.5229 V |
| ss | 1.0144 (ramp) | 1.0002 | 8.61, 8.72 uA | 0.379 uA | 0.5185 V |
| ff | 1.0172 (ramp) | 1.0081 | 9.07, 9.18 uA | 0.754 uA | 0.5193 V |

The 0.5 V rail trips its over-voltage window at tt and ss and falls through the release
(1.0125 of vref at tt, 1.0129 at ss) before the discharge clears, so the window holds
power_good for about 10 us instead of the 40 us of the bleed alone. At ff it peaks under the
trip.

Before the discharge was modelled, the model took the 0.5 V rail down on its bleed alone and
predicted 222.1 us at tt against 127.6 us (run /work/runs/model2/base_tt, on a copy of the
tree before this change).

With the planted pass_1v0 fault (tests/faults/pass_1v0_limit_sense.patch) applied to a copy of
the tree, `signoff sim signoff/witra.toml model_predict --corner ss` predicts 254.9 us against
154.2 us without it, so model_wake_predicted is missed as it should be (runs
/work/runs/model2/fault_ss2 and /work/runs/model2/v2_ss). The first try (run
/work/runs/model2/fault_ss) gave no figure, because the operating point of sequenced.sp failed
at ss with the drawn OTA and the slipped limit. sequenced.sp now carries rshunt=1e15, the 1 fA/V
of benches/macro.inc that the transistor wake already has. The three corner runs above were
made before that line was added.

The regulated value leaves out each loop's systematic offset (vfb sits about 5 mV above vref
at tt). The 1.0 V rail reaches it only long after power_good, and the 0.5 V rail's recovery
after the discharge is left out as described above, so no wake figure depends on it.

A bench trap met here: in an ngspice control block, `let x = a < 0` takes the `<` for an input
redirection and leaves x undefined. sequenced.sp sets such flags with an `if` instead.
