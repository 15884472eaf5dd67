# witra datasheet

witra regulates two always-on rails from one sub-threshold MOS reference. The reference runs
from the 1.2 V keep-alive rail and gives vref = 0.500 V after trim. The 1.0 V LDO regulates its
divider midpoint to vref, and the 0.5 V LDO follows vref with unity feedback. Both LDOs run from
the input rail, 1.8 to 3.3 V. The sequencer wakes the reference, then the 1.0 V rail, then the
0.5 V rail, and asserts power_good 16 clock cycles after both comparators report 95 %. In ON
it takes power_good low at once when a rail falls below its window, and after 24 cycles
(18.75 us) when a rail stays above it.

The drawn cells (ref, ota, div) are simulated from their reduced extraction in every witra bench
and in the plots, and every other cell from its schematic with junction areas and estimated wire
loads. A table's figures come from the schematic where it says so, and the run that made each
figure is named beside it. The plots are remade by `make plots`, which
extracts every cell listed in signoff/core.toml (`signoff extract`) and simulates that cell from
build/extracted/CELL.spice and every other cell from its schematic. The second line of each
plot's title says which cells were extracted, and the plot generator stops without an image
when a listed cell has no extraction.

## Sign-off figures

Every row of the specification and every row the project added, worst over the corners it is
judged at, from the clean-clone `.ci/run` of commit a872595 (empty HOME, 8 cores). The Netlist
column says what was simulated:

- core extracted: ref, ota and div from their reduced extraction (doc/notes/extracted-coupling.md),
  every other cell from its schematic with junction areas and estimated wire loads. signoff calls
  these rows "on the schematic", since some cells are still schematics.
- cell extracted: one drawn cell alone, from Magic's own netlist (signoff/core.toml).
- schematic: a block bench on schematic cells only.
- model: the real-number model (model/witra_model.sv) with its parameters from block benches at
  the same corner, on the core-extracted netlists.
- RTL and sequencer layout: the sequencer's Icarus bench and its OpenROAD flow.

Margins are to the nearer limit. Stretch rows are the specification's goals beyond its limits.

| Row | Limit | Worst figure | Where | Margin | Netlist |
|---|---|---|---|---|---|
| function_tt, settled error at light load | at most 3 % | 1.50 % | tt | 1.50 % | core extracted |
| function | at most 3 % | 1.50 % | tt | 1.50 % | core extracted |
| vout_1v0 after trim, 0 and 500 uA, vin, vka, 0 and 70 C | 0.96 to 1.04 V | 0.9927 to 1.0071 V | ss, tt | 32.7 mV | core extracted |
| vout_1v0_mismatch, 10 samples | 0.96 to 1.04 V | 0.9883 to 1.0072 V | tt | 28.3 mV | core extracted |
| vout_untrimmed, 3 sigma of 10 samples (stretch) | 0.9 to 1.1 V | 1.0335 V | tt | 66.5 mV | core extracted |
| line_regulation | at most 10 mV/V | 0.19 mV/V | ss | 9.8 mV/V | core extracted |
| load_step_dip, 10 to 500 uA in 100 ns | at most 40 mV | 24.7 mV | ff | 15.3 mV | core extracted |
| phase_margin_1v0, 0 and 500 uA | at least 55 deg | 64.7 deg | ff | 9.7 deg | core extracted |
| phase_margin_0v5, 0 and 50 uA | at least 55 deg | 71.2 deg | ff | 16.2 deg | core extracted |
| reference_startup, vref when ready rises, three start cases | 0.4 to 0.6 V | 0.467 to 0.560 V | ss | 40 mV | ref extracted (reduced), alone |
| wake_up, en to power_good | at most 200 us | 187.0 us | ss | 13.0 us | core extracted |
| wake_rails, error at power_good | at most 3 % | 1.42 % | tt | 1.58 % | core extracted |
| wake_inrush (stretch) | at most 5 mA | 4.73 mA | ff | 0.27 mA | core extracted |
| quiescent_current, 2.0 V, 27 C | at most 20 uA | 16.94 uA | tt | 3.06 uA | core extracted, sequencer cells by stand-in (pending iq_sequencer_cells) |
| power_down_current, 3.3 V, 27 C | at most 0.2 uA | 1.29 nA | tt | 0.199 uA | core extracted |
| psrr at 100 kHz (stretch) | at least 40 dB | 46.3 dB | ss, full load | 6.3 dB | core extracted |
| model_wake_up, model against transistors | at most 10 % | 1.34 % | ff | 8.66 % | model and core extracted |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0, 0 | | 0 | RTL |
| flow_violations, setup and hold slack (5 % derate) | 0, at least 0, at least 0 | 0, 622.9 ns, 0.117 ns | slow and fast | 0.117 ns of hold | sequencer layout |
| vout_0v5_mismatch, 10 samples | 0.485 to 0.515 V | 0.4949 to 0.5053 V | tt | 9.7 mV | core extracted |
| vout_0v5_power_down | at most 50 mV | 0.06 mV | ff | 49.9 mV | core extracted |
| pg_after_ref_off | at most 1 cycle | 0.001 cycles | tt, ss | 1.0 cycle | core extracted |
| pg_held, power_good in ON as a fraction of vka | at least 0.5 | 1.00 | every corner | 0.5 | core extracted |
| wake_peak_1v0 | at most 4 % | 1.43 % | tt | 2.57 % | core extracted |
| wake_rails_margin, wake_rails_full_load_margin | at most 2 % | 1.42 %, 1.40 % | tt, ss | 0.58 % | core extracted |
| wake_up_slow_hot, wake_rails_slow_hot (ss, 1.8 V, 70 C) | at most 200 us, 3 % | 168.2 us, 0.27 % | ss 70 C | 31.8 us | core extracted |
| model_wake_predicted | at most 200 us | 186.2 us | ss | 13.8 us | model |
| wake_up_full_load | at most 200 us | 194.0 us | ss | 6.0 us | core extracted |
| wake_rails_full_load | at most 3 % | 1.40 % | ss | 1.60 % | core extracted |
| trim_residual, and with 10 samples | at most 0.8 % | 0.74 %, 0.79 % | tt | 0.01 % | core extracted |
| trim_code_inside, and with 10 samples | codes 1 to 14 | codes 5 to 10, 7 to 9 with mismatch | ss, ff, tt | 4 codes | core extracted |
| settle_1v0_step, settle_1v0_release | at most 1 % | 0.67 %, 0.54 % | ss | 0.33 % | core extracted |
| settle_0v5_step, settle_0v5_release | at most 1 % | 0.51 %, 0.57 % | ss | 0.43 % | core extracted |
| ref_tc, reference drift at code 8, 0 to 70 C | at most 40 ppm/C | 68.5 to 76.5 ppm/C, missed at every corner | ss | -36.5 ppm/C (pending) | core extracted |
| vref_kick, rail_kick | at most 1 % | 0.59 %, 0.05 % | ff | 0.41 % | core extracted |
| vin_late_pg | at most 3 % | 1.61 % | tt | 1.39 % | core extracted |
| vin_late_range_1v0, vin_late_range_0v5 | at most 4 % and 3 % | 1.38 %, 2.27 % | tt, ff | 2.62 %, 0.73 % | core extracted |
| repower_pg | at most 3 % | 0.89 % | tt | 2.11 % | core extracted |
| repower_range_1v0, repower_range_0v5 | at most 4 % and 3 % | 1.13 %, 1.30 % | tt | 2.87 %, 1.70 % | core extracted |
| pg_window_high, the 0.5 V rail where pg falls, against vref | at most 3 % | 2.64 % | ff | 0.36 % | schematic |
| pg_window_high_mismatch, 10 samples a corner | at most 3 % | 2.96 % | ff | 0.04 % | schematic |
| discharge_set_mismatch | at least 0.7 % | 0.90 % | ss | 0.20 % | schematic |
| discharge_release_mismatch | at most 1.8 % | 1.38 % | ff | 0.42 % | schematic |
| discharge_release_margin_mismatch | at least 0 % | 0.60 % | ff | 0.60 % | schematic |
| discharge_1v0_release_mismatch, 10 samples a corner | at least 0 % | 0.35 % | tt | 0.35 % | core extracted |
| discharge_1v0_set_mismatch, 10 samples a corner | at most 2 % | 1.97 % | ff | 0.03 % | core extracted |
| on_events_under, on_events_over | 0 us, at most 18.75 us | 0 us, 4.9 us | ss | 13.8 us | core extracted |
| on_events_under_mismatch, on_events_over_mismatch | 0 us, at most 18.75 us | 0 us, 12.3 us | ss | 6.4 us | core extracted |
| div_ratio_err, at the operating point | at most 0.02 % | -0.8 ppm | tt, ss, ff | 0.0199 % | cell extracted |
| div_ratio_mismatch, 3 sigma of 30 samples | at most 0.3 % | -0.28 to +0.23 % | tt | 0.02 % | cell extracted |
| ota_offset_mismatch, 3 sigma of 30 samples | at most 3.8 mV | 3.55 mV | tt | 0.25 mV | cell extracted |
| ota_gain, at 1 uA | at least 80 dB | 87.8 dB | ff | 7.8 dB | cell extracted |
| ref_vref_code8 | 0.455 to 0.558 V | 0.4820 to 0.5206 V | ff, ss | 27.1 mV | cell extracted |
| ref_trim_step, mean from code 0 to 15 | 1.55 to 1.60 % | 1.582 to 1.587 % | | 0.013 % | cell extracted |

The six cell rows are those of doc/layout.md's check table, from signoff/core.toml in the same
run (SIGNOFF PASS). The two passives crossings of signoff/passives.toml (SIGNOFF PASS in the same
run) are in the README's results: trim codes 13 and 3, vout_1v0 0.981 to 1.011 V and power_good
rising with the rails within 2.10 %. The thinnest margins are trim_residual_mismatch at tt
(0.01 %), discharge_1v0_set_mismatch at ff (0.03 %), pg_window_high_mismatch at ff (0.04 %) and
wake_up_full_load at ss (6.0 us). The curves and tables below come from the runs they name.

## Reference

The core is a beta multiplier in weak inversion on vka: lv PMOS mirrors, a thick-oxide NMOS
pair of 1:8 at W/L 2 and 1.09 Mohm of rhigh. Four copies of its current feed the bias-voltage
stage, a thick-oxide NMOS diode behind 0.63 Mohm of rhigh and, beside them, a 3.8 Mohm rhigh
divider whose 10/16 tap is vcore, about 0.364 V. The diode carries what the divider leaves of
the four copies, a current that rises about 1.5 %/K, so a small PTAT drop balances its drift. A
two-stage buffer drives vref from vcore. The buffer's feedback comes from one of 16 taps of the
5 Mohm rhigh string across vref, chosen by trim[3:0], which is how the trim works. The same
string gives vtap at 95 % for the comparators. All bias sinks copy the string current
(vref / 5 Mohm), so the OTAs' transconductance tracks rhigh.

The diode is a thick-oxide device because the trim must hold every MOS corner against either
end of the passives. The process spread of such a reference is about the spread of its CTAT
device's threshold over that threshold extrapolated to 0 K, whatever the sizes: about 9 % for
an lv NMOS and 5 % for an hv NMOS, so the lv diode of the first landings left the trim short
by several codes where the corners cross (doc/notes/ref-trim-crossings.md).

| Code | vref (V) | Code | vref (V) |
|---|---|---|---|
| 0 | 0.4442 | 8 | 0.5037 |
| 1 | 0.4512 | 9 | 0.5116 |
| 2 | 0.4584 | 10 | 0.5197 |
| 3 | 0.4656 | 11 | 0.5280 |
| 4 | 0.4730 | 12 | 0.5364 |
| 5 | 0.4804 | 13 | 0.5449 |
| 6 | 0.4881 | 14 | 0.5535 |
| 7 | 0.4958 | 15 | 0.5623 |

The table is from benches/ref_trim.sp at tt, 27 C and vka 1.2 V on the extracted reference
(scripts/plot_trim.py through `make plots`, build/plots/ref_trim_tt), and the table below from
the same bench at each corner with that corner's vka, except the ready delay, which is from the
startup bench (en rising with vka steady, `signoff sim signoff/witra.toml startup`, extracted,
run folder /work/runs/i18/x2/su).

| Figure | tt | ss | ff |
|---|---|---|---|
| vref at code 8, untrimmed | 0.5037 V | 0.5231 V | 0.4842 V |
| temperature coefficient at code 8, 0, 27 and 70 C, box method | 60.9 ppm/C | 69.6 ppm/C | 66.1 ppm/C |
| vka current, reference on | 0.66 uA | 0.52 uA | 0.89 uA |
| vka current, reference off | 1.1 nA | 0.2 nA | 6.2 nA |
| ready delay after en | 26.9 us | 47.7 us | 14.0 us |

![vref against trim code](img/vref_trim.png)

The plot is generated by `make plots` (scripts/plot_trim.py, which runs benches/ref_trim.sp at
each corner at 27 C).

Each code moves vref by 1.58 % of its own value, so the trim leaves vref within 0.8 % of
0.500 V, and the typical part sits at code 7.4, the middle of codes 1 to 14. At code 8 and
27 C, vref lies +3.4 % (ss with wcs passives, vka 1.14 V) and -4.3 % (ff with bcs, 1.26 V) from
the typical part on the extracted cell (signoff/core.toml's ref_vref), and +7.8 % (ss with bcs)
and -8.1 % (ff with wcs) on the schematic at vka 1.2 V. The trim search on the whole core picks codes 8, 5 and 10 at tt,
ss and ff, and 3 and 13 at those two crossings (signoff/passives.toml). Three sigma of mismatch
is about 3.1 % of vref on the schematic (30 samples at tt, sigma 1.03 %, run folder
/work/runs/i18/mm), two codes either way, so the locked corners keep two to three codes of
margin with it, and the crossings one to two codes without it. The drift over 0 to 70 C at code
8 is 69.8, 76.5 and 68.5 ppm/C at tt, ss and ff (ref_tc, extracted, box method over 1 C steps),
and the ref_tc row's 40 ppm/C stays open at every corner (signoff/pending).

![vref against temperature](img/vref_temp.png)

The reference alone, with the loads of benches/ref_trim.sp, is swept from 0 to 70 C at each
process corner with that corner's own vka (benches/plots/ref_temp.sp, from
`python3 scripts/plot_datasheet.py vref`). Each corner is shown at code 8 (dashed) and at the
code that the trim search picks for it (solid), which is benchrun.py's search on the whole core
at 27 C, 2.5 V and vka 1.2 V. The drift in the legend is the box method over the 5 C steps.

| Corner | Trimmed code | Drift at code 8 | Drift at the trimmed code |
|---|---|---|---|
| tt | 8 | 69.7 ppm/C | 69.7 ppm/C |
| ss | 5 | 76.3 ppm/C | 76.7 ppm/C |
| ff | 10 | 68.5 ppm/C | 68.8 ppm/C |

The trim changes the drift by less than 1 %. Both plots and the table come from `make plots`'
scripts on the extracted reference of commit a3c2870.

## Regulators

Each pass gate is shunted to vin by a lag network: rhigh R_0 in series with an hv PMOS
accumulation capacitor C_z. Above the lag zero the OTA's gain is gm x R_z, which sets the
crossover, and the gate follows vin there, which helps line regulation and PSRR. Two PMOS back
to back across R_0, biased from a copy of the pass current, bring R_z down as the load rises,
so the gate pole stays above crossover at full load while R_0 keeps a high mid-band gain at
light load, and C_z follows a load step within tens of microseconds (doc/notes/loop-load-shunt.md).
C_z is precharged from a replica while the reference runs and the rail is still off. A replica
current limit on pass_1v0 holds the wake current near 3 mA, and C_z is held off the lag network
while it acts (doc/notes/loop-inrush-hold.md). Each OTA keeps its bias running whenever the
reference is on and takes vref through its own 2 Mohm and 2 pF filter, so an enable moves
neither vref nor the other rail (doc/notes/ota-enable-kick.md).

| Cell figure | 1.0 V | 0.5 V |
|---|---|---|
| R_0 | 3.4 Mohm | 6.8 Mohm |
| R_z at full load, with the shunt | about 0.6 Mohm | about 1.5 Mohm |
| C_z | about 30 pF, 12,500 um2 | about 12 pF, 5,000 um2 |
| shunt control current I_c at full load | 10 nA (pass / 48000) | pass / 3200 |
| reference filter | 2 Mohm, 2 pF cmim (1,330 um2) | same |

The whole-macro figures (margins, steps, wake) are in the sign-off table in the README. The
three plots below are at tt, each from a copy of its sign-off bench in benches/plots/ that also
writes its waveforms into build/plots/, so every plot prints the figures that its bench prints.
They, the wake plot below and the reference's plots were made by `make plots`' scripts on
commit a3c2870 (the line plot on the next commit, whose line bench steps its fallback's
supplies).

### Load step

![1.0 V load step](img/step_1v0.png)

The step bench (benches/plots/step.sp, `python3 scripts/plot_datasheet.py step`) loads the
trimmed 1.0 V rail with 10 uA, steps it to 500 uA in 100 ns at 20 us and back at 140 us. The
rail dips 23.1 mV and is within 0.13 % of its final value 100 us after the step. On the release
it overshoots 18.0 mV and is within 0.53 % 100 us later. The release recovers slowly because the
pass device is off and only the 10 uA load, the 4 uA bleed and the divider discharge the
100 nF output.

### Loop gain

![Loop gains](img/loop_gain.png)

The ac benches (benches/plots/ac_1v0.sp and ac_0v5.sp, `python3 scripts/plot_datasheet.py
loops`) break each loop at its OTA input at zero and full load. A dot marks each crossover,
and on the phase plot a line from -180 degrees up to the phase at crossover spans the margin.

| Loop | Load | Crossover | Phase margin |
|---|---|---|---|
| 1.0 V | 0 | 5.57 kHz | 71.1 deg |
| 1.0 V | 500 uA | 21.2 kHz | 66.6 deg |
| 0.5 V | 0 | 12.0 kHz | 73.0 deg |
| 0.5 V | 50 uA | 52.9 kHz | 73.0 deg |

### Line regulation

![Line regulation](img/line_1v0.png)

The line bench (benches/plots/line.sp, `python3 scripts/plot_datasheet.py line`) sweeps the vin
source from 1.8 to 3.3 V, ahead of the bench's 1 ohm, at zero load and at 500 uA. The 1.0 V
rail moves by 13.6 uV/V at zero load and 21.6 uV/V at 500 uA, and the gap between the two
curves is the load regulation.

The light-load wake still overshoots: the block benches gave +1.6 % on the 1.0 V rail and
+2.35 to +3.01 % on the 0.5 V rail on the schematic, and the 0.5 V rail reaches +3.5 % of vref
in the sequenced wake with the drawn OTA. The 1.0 V rail's bleed and the 0.5 V rail's discharge
pull them back (doc/notes/wake-discharge.md). With vin arriving late the 0.5 V rail still peaks
past 3 % at ss, a listed miss (doc/notes/loop-wake-overshoot.md).

## Power-good window, lockout and level shifters

Each rail's pg is pgwin(above, over): pgcmp trips rising at 95 % against vtap, and ovcmp about
0.3 % under vhi, a tap 2.5 % above vref on the reference string. The lockout compares a switched
10.7 Mohm divider on vin against vtap with a pgcmp and gives vin_ok near 1.70 V rising. Their
figures over corners and crossings are in doc/notes/pg-window-lockout.md and
doc/notes/ovcmp-offset.md, and under mismatch in doc/notes/pg-window-mismatch.md. The tables below are for pgcmp and the level shifter.

| Figure (block benches, schematic) | tt | ss | ff |
|---|---|---|---|
| pgcmp rising trip, relative to vtap | -0.14 % | -0.50 % | +1.28 % |
| pgcmp falling trip, relative to vtap | -2.76 % | -2.69 % | -1.68 % |
| pgcmp current from vka, with its 0.1 uA bias | 0.184 uA | 0.180 uA | 0.196 uA |
| lvlshift worst delay | 2.9 ns | 5.2 ns | 2.1 ns |
| lvlshift static current from vin | 0.6 pA | 0.02 pA | 90 pA |

From `scripts/sim.sh CORNER benches/blocks/pgcmp.sp` and `lvlshift.sp`. At ff the falling trip
is only 1.7 % below vtap, outside the intended 2 to 3 %. The level shifter also flips at ss,
0 C, vka 1.14 V and vin 3.3 V, with 2.2 ns of delay.

The 0.5 V rail's light-load wake overshoots past its window (+3.5 % of vref at tt with the drawn
OTA), and its 0.5 uA bleed alone would take about 100 us to bring it back. A third ovcmp on the
rail compares a 98.5 % tap of the bleed with vref and turns on a 9 uA NMOS sink above about
+1.2 % of vref, which it releases near +0.75 % (doc/notes/wake-discharge.md and
doc/notes/pg-window-mismatch.md, tt). The comparator is
enabled with the reference, and its sink never acts inside the regulation band.

## Sequencer

| Figure | Value | Run |
|---|---|---|
| testbench failures | 0 | `make seq` |
| unknown outputs after reset | 0 | `make seq` |
| flops after synthesis (typical Liberty) | 23 | `make seq-cells` |
| route violations | 0 | `signoff sim signoff/witra.toml flow` (layout of the sequencer alone) |
| worst setup slack, slow corner, 5 % derate | 623.29 ns | same |
| worst hold slack, fast corner, 5 % derate | 0.126 ns | same |

![Wake-up at tt](img/wake_up.png)

The wake-up at tt is the cycle bench's enable and light-load wake, stopped at 190 us before its
load step (benches/plots/wake.sp, `python3 scripts/plot_datasheet.py wake`). It runs through
benchrun.py's trim search and sequenced run, with the sequencer co-simulated, and keeps the cycle
bench's time step and tolerance. en rises at 10 us and ref_en follows through the sequencer's
synchroniser. Once ready has risen and the count has run, the 1.0 V rail ramps at the current limit
(3.4 mA from vin), then the 0.5 V rail ramps and overshoots until its discharge pulls it back,
and power_good rises 139.3 us after en with both rails within 1.42 % of nominal (trim code 8,
which leaves the 1.0 V rail 0.74 % high at the trim condition). The peak current from vin is
3.82 mA.

## Temperature sweep of the model

`make sweep-temp` runs the real-number model alone at tt, vin 2.5 V and vka 1.2 V from 0 to 70 C
in 5 C steps, with its block benches run again at every temperature on the extracted ref, ota
and div and the schematic otherwise (build/model/sweep/results.csv, failures.txt). The run of
commit 2d32fd0, on the lv CTAT diode of the earlier reference and not repeated on the
thick-oxide one, gave:

| Temperature | Trim code | Wake-up (model) | vout_1v0 | vout_0v5 | Result |
|---|---|---|---|---|---|
| 0 C | 8 | 119.8 us | 1.0286 V | 0.5073 V | pass |
| 5 C | 8 | 119.8 us | 1.0281 V | 0.5072 V | pass |
| 10 C | 8 | 119.0 us | 1.0277 V | 0.5072 V | pass |
| 15 C | 8 | 117.4 us | 1.0278 V | 0.5073 V | pass |
| 20 C | 8 | 116.7 us | 1.0274 V | 0.5073 V | pass |
| 25 C | | | | | fail: the sequenced block bench found no operating point |
| 30 C | 8 | 126.0 us | 1.0264 V | 0.5063 V | pass |
| 35 C | 8 | 126.0 us | 1.0264 V | 0.5063 V | pass |
| 40 C | 8 | 126.0 us | 1.0262 V | 0.5064 V | pass |
| 45 C | 8 | 125.3 us | 1.0259 V | 0.5066 V | pass |
| 50 C | 8 | 124.5 us | 1.0256 V | 0.5068 V | pass |
| 55 C | 8 | 123.7 us | 1.0256 V | 0.5070 V | pass |
| 60 C | 8 | 124.5 us | 1.0258 V | 0.5071 V | pass |
| 65 C | 8 | 122.1 us | 1.0255 V | 0.5074 V | pass |
| 70 C | 8 | 121.4 us | 1.0254 V | 0.5077 V | pass |

The rails are the model's at its power_good. At 25 C benches/model/sequenced.sp still finds no
operating point for the powered-down macro, and this is open. The step of about 9 us between
20 and 30 C is the circuit's own. From 30 C up the 0.5 V rail overshoots about 5 mV further
and trips its over-voltage window, which holds power_good until the discharge has brought it
back, and the transistor wake steps the same way (115.9 us at 25 C, 122.9 us at 27 C,
129.2 us at 35 C).

The run of commit f5d5445 also failed at 35, 50 and 65 C, where the model woke in 323.7, 313.5
and 288.5 us. The discharge's set level had been read over the model's own 0.5 V peak there, so
the discharge never set. That reader is fixed, and the transistor wake at 35 C gave 129.2 us.
The causes, the runs and the attempts at 25 C are in doc/notes/model-temperature.md.

## Area

The drawn cells' areas are signoff's figures from `make lvs` (the bounding box of each cell's
GDS, layout/core.py as committed; signoff/core.toml in the clean-clone CI of 15acbee). The cells still drawn only as schematics have no layout yet,
so they are counted by their device area: gate area of every MOS (the hv PMOS accumulation
capacitors C_z included), body area of every rhigh and plate area of every MIM, times the
number of times witra_core places them, from `python3 scripts/device_area.py --top witra_core
--drawn ref,ota,div`. Device area leaves out wiring, spacing, wells and guard rings, so the
macro's drawn area will be larger than this sum.

| Part | Placed | Area | Source |
|---|---|---|---|
| ref (core, start-up, buffer, string, taps, trim switches, bias sinks) | 1 | 127,458 um2 | drawn |
| ota | 2 | 30,620 um2 each, 61,239 um2 | drawn |
| div | 1 | 8,356 um2 | drawn |
| pass_1v0 (C_z 12,500 um2, R_z 625 um2, current-limit resistor 1,838 um2) | 1 | 15,213 um2 | device area |
| pass_0v5 (C_z 5,000 um2, R_z 1,250 um2) | 1 | 6,500 um2 | device area |
| uvlo | 1 | 1,793 um2 | device area |
| ovcmp (two windows and the 0.5 V discharge) | 3 | 241 um2 each, 722 um2 | device area |
| pgcmp | 3 | 62 um2 each, 186 um2 | device area |
| lvlshift, pgwin, discharge | 3, 2, 1 | 22 um2 together | device area |
| witra_seq on the kit's standard cells | 1 | 2,426 um2 of cells (37 % of its core) | the sequencer's flow (`make seq-flow`, 6_report.log) |
| Whole macro | | about 224,000 um2 (0.22 mm2) | drawn cells, device area and the sequencer's cells |

The reference is most of it: its layout is a first cut whose 65-net wiring channel leaves most
of the cell empty (doc/layout.md), so it is where a second layout pass would save area.
