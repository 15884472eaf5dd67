# Light-load wake overshoot

At a light-load wake both rails overshoot and then decay at the bleed rate, because nothing else pulls a rail down once the pass device is off. Three attempts at the 0.5 V rail and two at the 1.0 V rail are recorded below. None was kept: the cells stay as in loop-load-shunt.md and loop-inrush-hold.md, with the 1.0 V limit at about 3.2 mA (xrs l=14u).

With the power-good window this overshoot now matters beyond iq. At tt and vin 2.0 V the 0.5 V rail peaks above the over-voltage trip (+2.55 % of vref), and pg_0v5 then stays low until the 0.5 uA bleed has brought the rail back under the clear level (+1.95 %). In `signoff sim signoff/witra.toml iq --corner tt` power_good had not risen 200 us after en, with vout_0v5 at 0.504 V against its 0.494 V target (trim code 7), so the iq bench now averages from 520 us and voids its run if a rail still drifts there. In `signoff sim signoff/witra.toml vin_late --corner ss` the 0.5 V rail reached +4.8 % (row vin_late_range_0v5, in signoff/pending).

Block figures are from the schematic, `scripts/sim.sh CORNER benches/blocks/ldo_RAIL_wake.sp RUNDIR NETLISTS -- iop=LOAD` (stand-in reference, enable at 10 us). Peak and error are taken against the enabled operating point. Runs are in /work/runs/loops2.

## Lower limit on the 1.0 V rail

- Tried: xrs l=18u (about 2.5 mA) in place of l=14u (about 3.2 mA), because the overshoot grows with the ramp current. The 1.0 V light-load peak fell from +1.59 % to +1.05 % at tt (table below).
- Not kept: the 1.0 V rail met its rows either way, and the whole-macro runs on this cell were not complete.

## Pull-down on the limit detector

- Symptom: with the 10 Mohm pull-down the 1.0 V light-load wake peaked at +1.59 % at tt (run `b1tt`), against +0.82 % without it (run `p1_nor_tt`). A weaker 100 Mohm gave +5.4 % (run `p1_r100_tt`), and so did a keeper NMOS of 0.5/20 um driven by limiting_b (run `w1_p1_k20u_tt_`).
- Cause: the detector compares four times the limit's pull-up with the 0.5 uA pass bias sink, and its start is a race at the enable edge. If limiting does not rise at once, C_z stays on the gate and its shunt current nearly cancels the OTA's sink. The gate then stalls above the limit point, the limit never acts and C_z follows the gate down, which is the failure described in loop-inrush-hold.md. Where the detector does fire, C_z reconnects as the OTA lets go and pulls the gate towards its precharge, and a pull-down on limiting only delays that.
- Without the pull-down and with rs at 18 um the light-load peak was 0.60, 0.76 and 0.74 % at tt, ss and ff (runs `fw1_CORNER_0`). `signoff sim signoff/witra.toml ac_1v0 --corner ss` converged without it in two states of the cell (runs `so/ac_1v0.ss.a` and `so/ac_1v0.ss.b`) but not in this one, where the operating point put vout_1v0 at 1.78 V (run `so/ac_1v0.ss.c`).
- The same state also lost power_good in `signoff sim signoff/witra.toml iq --corner tt`. It never rose within the 200 us of the run, with vout_1v0 at 0.991 V and vout_0v5 at 0.504 V at the end (run `so/iq.tt.c`). We have not found why.
- Status: the 10 Mohm pull-down stays. The void iq run turned out to be the power-good window holding pg_0v5 low during the 0.5 V overshoot (first section), and it occurs with the landed cell too. Removing it needs a DC state for limiting that holds at every corner without slowing the detector, and the detector start needs a designed margin.

## Current limit on the 0.5 V rail alone

- Symptom: a current limit on the 0.5 V rail, copied from the 1.0 V cell with rs at 14, 20 and 28 um, gave peaks of 2.22, 2.00 and 1.95 % at tt against 2.35 % without it, while the ramp slowed by a factor of four (runs `l5_14u`, `l5_20u`, `l5_28u`).
- Cause: once the rail passes vref, the OTA sources only gm times the error. A dc sweep of the OTA at this rail's bias (run `otadc`) gives about 9 uS and ±0.35 uA over ±40 mV at the input, so a 10 mV overshoot sources about 0.1 uA and the gate takes about 4 us to shut the pass. C_z has meanwhile been dragged from 1.93 V to 1.5 V through R_0 and holds the gate down.
- Fix: see the next section. A faster OTA was not tried, because the bias comes from the reference.

## Limit and hold on the 0.5 V rail

- Symptom: the 0.5 V rail with a limit near 100 uA (rs 28 um) and the C_z hold of the 1.0 V rail, together with the 1.0 V rail at about 2 mA and a 12.5 uA precharge point, met the overshoot goal on 1.0 V and came close on 0.5 V (table below). On the whole macro, however, `signoff sim signoff/witra.toml iq --corner tt` voided its run because power_good rose at 161 us, after the start of the averaging window (run `so/iq.tt.b`). `wake_full` at tt gave 3.16 % at power_good and 176.8 us (run `so/wake_full.tt.b`), against 1.71 % and 115.1 us before.
- Cause: the sequencer enables the 0.5 V rail only when the 1.0 V rail is good, so both slower ramps add up. A 100 uA ramp into 10 nF alone takes about 45 us. The lighter precharge point of the 1.0 V rail left its full-load wake lower at power_good.
- Fix: none kept. The 0.5 V cell went back to the landed one, and so did the 1.0 V cell. The cell is kept as `proto/pass_0v5_limhold_final.sp` in the run folder. It needs a shorter ramp, for example an enable of the 0.5 V rail before the 1.0 V rail is good, which is a sequencer change.

| Light-load wake, block | tt | ss | ff |
|---|---|---|---|
| 1.0 V peak, rs 22 um, 12.5 uA precharge | 0.17 % | 0.38 % | 0.28 % |
| 0.5 V peak, limit and hold, rs 28 um | 0.89 % | 0.81 % | 0.56 % |
| 0.5 V full-load wake (50 uA), 95 % after enable | 80 us | 106 us | |

## Results

Light-load wake in the block benches, error 150 us after enable in brackets:

| Rail | tt | ss | ff |
|---|---|---|---|
| 1.0 V peak, landed (run `b1tt`) | 1.59 % (1.05 %) | | |
| 1.0 V peak, limit at 2.5 mA, not kept (runs `gw1_CORNER_0`) | 1.05 % (0.57 %) | 1.11 % (0.77 %) | 0.79 % (0.28 %) |
| 0.5 V peak, landed cell (runs `fw5_CORNER_0`) | 2.35 % (1.15 %) | 3.01 % (2.11 %) | 2.59 % (0.77 %) |

The full-load wake of the 1.0 V rail (runs `gw1_CORNER_500u`) is 1.98 and 1.85 % low 20 us after it crosses 95 % at tt and ss, against 1.99 % on the landed cell at tt.

Whole macro with the 2.5 mA limit, schematic, `signoff sim signoff/witra.toml BENCH --corner CORNER -j 1`:

| Bench | Corner | Figure | Run |
|---|---|---|---|
| ac_1v0 | ss | 72.4 to 75.3 deg | `so/ac_1v0.ss.d` |
| step | tt | dip 23.1 mV, settling 0.15 and 0.44 % | `so/step.tt.d` |
| kick | tt | vref 0.35 %, rail 0.03 % | `so/kick.tt.d` |
| iq | tt | void, power_good never rose in 200 us (vout_1v0 0.991 V, vout_0v5 0.505 V at the end) | `so/iq.tt.d` |

The iq failure matches the one in `so/iq.tt.c` and the one on the landed cell, and comes from the window (first section).

## No-load recovery after the overshoot

A whole-macro wake at no load, tt, 2.0 V (the former transient iq deck, schematic, trim code 7)
shows how the overshoot ends: the 1.0 V rail is 1.1 % high at 100 us, bleeds down through its
target to 0.5 % low at about 450 us, and is still climbing at 559 us; the 0.5 V rail peaks
2.8 % high and undershoots to 0.7 % low at 500 us. At no load the loop is an integrator of a few
nA through C_z, so the recovery takes about half a millisecond. power_good rose at 213 us with
both rails inside the window. The figures are in iq-operating-point.md, which moved the iq
bench to the operating point for that reason. Not fixed: it stays inside every row, and the
fix is the same open light-load overshoot as above.
