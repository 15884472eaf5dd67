Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against
the specification and the locked limits, and fixed where a case failed. A second review of the
plan added three more cases (R2-1 to R2-3). The table keeps each failing case, how bad it was,
what changed, and the run that now covers it. Where no run covers a case yet, the table says so
and signoff/pending lists the open part.

The first landing was then reviewed from transients of its netlists (L1 to L9, second table),
and the change that answered it was planned on one page and given to a reviewer who had no part
in it, with only the specification and that page (F1 to F6, third table). The plan was fixed
where a finding held before anything was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ac_1v0 at zero load, ff, 3.3 V, 70 C: a 40 pF lag capacitor puts the lag zero above the
       light-load crossover, so the margin falls to 28 to 45 degrees.
     - blocks phase_margin_1v0
     - A 4 uA bleed from a reference sink raises the lightest load to 5 uA. The OTA bias is vref
       across rhigh, so gm_ota x R_z holds over the resistor corners. C_z is sized from the bound
       at the worst corner.
     - ac_1v0 at zero and full load (tt in this landing; ss and ff run in CI)
   * - DR2
     - ac_1v0 at full load, ss: three non-dominant poles at 3x crossover cost 54 degrees.
     - blocks both margin rows
     - Phase budget: gate pole at least 4x the full-load crossover, every other pole at least
       10x, a feed-forward capacitor across the divider's top half.
     - ac_1v0 and ac_0v5 print the gate-pole frequency beside the margin
   * - DR3
     - cycle at ss with the reference 4 % off: only dc trims, so the 3 % rows run untrimmed.
     - blocks function, wake_rails
     - Every bench whose rows are taken after trim runs the same search first
       (benches/trim_search.ctl); cycle, iq and pd run it in a deck of their own and pass the code on.
     - dc and cycle both print trim_code
   * - DR4
     - ss with the reference 7.5 % off: the end code leaves 15 mV and the stack reaches 43 mV.
     - risks vout_1v0 at ss and ff
     - The trim step is set from the measured untrimmed spread plus 3 sigma of mismatch, so that
       no corner or sample ends on code 0 or 15.
     - dc prints trim_code and vout_untrimmed; rows trim_code_inside and
       trim_code_inside_mismatch hold the code to 1..14 at every corner and sample (step of
       2.4 %, case L9)
   * - DR5
     - cycle at ff, light-load wake: C_z is empty after power-down and the lag tail leaves the
       1.0 V rail 1 to 4 % low at power_good.
     - blocks function, wake_rails
     - Each rail's static error is budgeted to 2 %. C_z is precharged from a replica while the
       reference runs and the rail is still off. Mid-band loop gain of at least 30.
     - cycle prints pg_err_pct and settled_err_pct
   * - DR6
     - en_1v0 rising at ff: the gate steps to the OTA's low swing in under 1 us and the pass
       device pulls 11 to 17 mA.
     - stretch row wake_inrush claimed wrongly
     - A replica current limit on pass_1v0. The wake budget uses its slow-corner current.
     - cycle prints iin_peak_ma
   * - DR7
     - A failed operating point turns into a short transient, or the reference sits in its
       zero-current state, and iq, line and psrr read false passes.
     - risks false passes
     - Every deck voids its run when vref, the reference current or an enabled rail is out of
       range. A planted fault cuts the start-up branch. The transient fallback was switched off
       (``optran 1 1 1 0 0 0``) and is now allowed only in the operating-point benches, where
       the latches fold gmin and source stepping (case L8); it runs to 1 ms, past every settling
       time, and the same range checks apply.
     - the fault tests/faults/ref_startup_cut.patch on startup; tests/cases/nonconvergent.sp
       must give no figure (tests/test_decks.py)
   * - DR8
     - OFF with the clock running: the comparators and ready float into the first synchroniser
       flop; the bridges sense and drive at ideal levels.
     - undefined levels, ideal elements
     - pgcmp holds its output low when disabled and ready is low while the reference is off. The
       co-simulation senses and drives through kit standard cells on vka, except the clock pin,
       which it senses through the clock buffer's input capacitance because that buffer set the
       time step of every whole-macro run (doc/notes/ci-time.md); the buffer's current is
       measured apart in iq.
     - cycle prints ika_off_ua and pg_fall_cycles
   * - DR9
     - iq at tt, 2.0 V, 27 C leaves out about 0.8 uA of clocked flops.
     - quiescent figure low by about 1 uA
     - iq runs witra_seq as its synthesised netlist on the kit's standard-cell SPICE and prints
       the analog and logic parts beside their sum.
     - iq prints iq_analog_ua (the core at its operating point, doc/notes/iq-operating-point.md),
       iq_logic_ua and iq_ua, with the sequencer's kit cells measured in benches/iq_logic.sp
       and a measured stand-in for the flops' clock current (one kit flop on the bench clock
       times the 23 flops of the netlist). Three recorded attempts at the synthesised netlist in iq
       (doc/notes/seq-cells-timestep.md) stopped with 'timestep too small'. Listed in
       signoff/pending
   * - DR10
     - The CPU table left out the faults, the drawn core and the build.
     - CI time at risk
     - Every fault aims at the shortest bench that shows it. The model-moving fault reruns
       model_predict, the model's own wake from the block benches (about 3 minutes a corner),
       instead of the model bench with its whole-macro transistor wake, which took up to 16
       minutes at ss with the fault in place (doc/notes/ci-time.md).
     - the time of each CI run, recorded in the README
   * - DR11
     - ac_1v0 at full load with ff MOS and wcs rhigh at 0 C; the level shifter at ss, 0 C,
       vka 1.14 V with vin 3.3 V.
     - worst cases off the locked corners
     - ``make crossings`` runs each block's shortest bench at these crossings
       (crossings/witra.toml).
     - results in doc/crossings.md
   * - R2-1
     - OFF at vin 3.3 V with no load: nothing holds vout_0v5 down, pass leakage charges 10 nF
       toward vin over minutes, and pg_0v5 is already high at the next enable.
     - rail and comparator overstress, false power_good
     - The 0.5 uA bleed of the 0.5 V rail is a permanent rhigh resistor of about 1 Mohm to vss
       in pass_0v5, so the leakage-settled rail sits near zero.
     - pd prints vout_0v5_off_mv from the leakage-settled power-down state (row
       vout_0v5_power_down)
   * - R2-2
     - Wake with 50 uA on vout_0v5: C_z is precharged for light load, so the rail sits about
       2 % low until the lag tail decays, and power_good accepts it.
     - risks wake_rails at full load
     - Wake-up is also run with both rails at full load from the start, and the rails are held
       to 3 % at power_good there too.
     - wake_full (rows wake_rails_full_load and wake_up_full_load). The case holds: the 1.0 V
       rail is 3.5 % low at power_good at tt and 3.7 % at ss, so wake_rails_full_load is listed
       in signoff/pending
   * - R2-3
     - Trimming the 1.0 V rail moves vref by the 1.0 V OTA's offset, which the 0.5 V rail then
       carries beside its own, and no mismatch run looked at vout_0v5.
     - risks the 0.5 V rail beyond 3 %
     - dc prints vout_0v5 in the same trimmed mismatch samples, held to 3 % by the row
       vout_0v5_mismatch.
     - dc (row vout_0v5_mismatch)


Review of the first landing
---------------------------

Cases found in transients of the landed netlists at tt (trim code 8). The figures in the
"covered by" column are from the schematic, each from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - C_z of the 1.0 V rail (144 pF) is precharged by about 0.5 uA and cannot settle before
       en_1v0, so every wake rides the 0.2 ms R_z C_z tail. The wake with both rails loaded was
       3.55 % low at power_good at tt and 3.70 % at ss.
     - blocks wake_rails_full_load
     - The lag resistor follows the load: rhigh R_0 in parallel with a PMOS shunt whose
       conductance is set by a copy of the pass current (doc/notes/loop-load-shunt.md). R_0
       rose to 3.4 and 6.8 Mohm and C_z fell to 30 and 12 pF. C_z is held away from the lag
       network while the 1.0 V current limit acts (doc/notes/loop-inrush-hold.md).
     - wake_full (row wake_rails_full_load) at every corner
   * - L2
     - 10 to 500 uA step: 1.8 % low 100 us later; 0.5 V rail 15 mV low for 0 to 50 uA, 300 us
       to recover. The cycle waited 300 us an edge.
     - slow settling, CI time
     - As L1. The cycle now reads 100 us after each edge and runs 415 us instead of 815 us.
     - step and step_0v5 (rows settle_1v0_step, settle_1v0_release, settle_0v5_step,
       settle_0v5_release) at every corner
   * - L3
     - vin ramping from 20 to 120 us after en: power_good rose with vout_1v0 at 1.040 V, which
       peaked at 1.042 V. Reproduced before the fix by ``signoff sim signoff/witra.toml
       vin_late --corner tt``: 3.62 % at power_good and a 4.10 % excursion.
     - false power_good, rail out of range
     - Input-rail lockout (uvlo and a pgcmp on vin, about 1.70 V rising): the sequencer waits
       in REF until vin_ok, and leaves any rail state through DROP when vin_ok falls. The
       power-good window adds an over-voltage comparator per rail at +2.5 %.
     - vin_late (rows vin_late_pg, vin_late_range_1v0, vin_late_range_0v5) at every corner
   * - L4
     - en low for 3 us in ON: at the re-enable the 0.5 V rail overshot and power_good rose with
       it at +5.0 %. Reproduced before the fix by ``signoff sim signoff/witra.toml repower
       --corner tt``: 4.96 % at power_good, 5.24 % excursion.
     - false power_good, rail out of range
     - The OTA's start-up pulled the gate low for about a microsecond. The OTA now keeps its
       bias, pair and folding branch running whenever the reference supplies bias, and en_h
       only clamps its output to vin (doc/notes/ota-enable-kick.md). The window catches what
       is left.
     - repower (rows repower_pg, repower_range_1v0, repower_range_0v5) at every corner
   * - L5
     - Enabling the 0.5 V OTA kicked vref. The new kick bench on the landed netlists showed
       vref between 0.06 V and 1.26 V and the other rail moving by 9 to 27 %.
     - both rails disturbed
     - As L4, plus an rhigh and cmim filter (2 Mohm, 2 pF) in each OTA between inn and the
       pair.
     - kick (rows vref_kick, rail_kick) at every corner
   * - L6
     - ac_1v0.sp and ac_0v5.sp folded the margin into 0 to 360 degrees, so -20 printed as 340.
     - false pass of the margin rows
     - Folded into -180 to 180, the loop phase at 1 mHz checked against 0, a run without a
       crossover voided. A buffer now keeps the break inductor off the return node, which had
       put 89 degrees on the 0.5 V loop at 1 mHz (doc/notes/ac-margin-fold.md).
     - tests/test_decks.py: a known unstable loop prints -65.3 degrees, a stable one its
       analytic margin
   * - L7
     - startup.sp printed vref at 1.2 ms as vref_at_ready when ready never rose.
     - false pass of reference_startup
     - A ready that never rises voids the run; may_fail is gone
       (doc/notes/ref-startup-bench.md).
     - startup; the fault tests/faults/ref_startup_cut.patch still fails it
   * - L8
     - load_step_dip and phase_margin_0v5 gave no value at ff: operating points of the trim
       search failed.
     - rows without a value
     - Cause found in the circuit: the comparators' hysteresis loops and the shifters' keepers
       each have a second DC state, and gmin and source stepping fold there. The latches are
       wanted, so ngspice's transient operating point takes over where both fail, and every
       deck still checks vref, the reference current and the rails
       (doc/notes/bench-convergence.md).
     - step and ac_0v5 at ff
   * - L9
     - Untrimmed 3 sigma at 1.095 V (tt) and ss at +6.3 % against a range of -10 to +8.75 %.
     - risks vout_1v0
     - The string steps 2.4 % per code on a geometric law centred between codes 7 and 8,
       covering the corners plus 3 sigma of mismatch (doc/notes/ref-trim-range.md). Half a step
       was then 12 mV on the 1.0 V rail. Later the core's mirrors and NMOS pair were enlarged,
       which cut the mismatch spread by 2.6 times, and the step narrowed to 1.58 %
       (doc/notes/ref-trim-step.md).
     - dc (rows trim_code_inside, trim_code_inside_mismatch)

Review of the fast-settling plan
--------------------------------

Findings on the one-page plan, from hand calculation, a small-signal model fitted to the
landed figures, and small ngspice runs on the kit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - F1
     - A load knee of 30 uA takes R_z down 18x while gm_pass rises only 24 to 27x, so crossover
       falls to the lag zero at full load: 24 to 37 degrees on the 1.0 V rail.
     - blocks phase_margin_1v0
     - Accepted. The shunt is sized so that R_z is about 0.6 Mohm (1.0 V) and 1.5 Mohm
       (0.5 V) at full load, not 0.2 Mohm.
     - ac_1v0 and ac_0v5 at zero and full load, every corner; crossings
   * - F2
     - The replica current leaves the gate node, an offset of 1.2 to 1.6 % at full load.
     - risks vout_1v0
     - Accepted. I_c is about 10 nA at full load and a matched copy of 1.2 I_c is fed back into
       the gate, which also removes the negative conductance it caused.
     - dc at every corner
   * - F3
     - The +2.0 % over-voltage window had no room for the OTA's offset, the I_c shift or a
       release tail.
     - risks wake_up, false power_good drops
     - Accepted in part: vhi at +2.5 %, lv inputs. The ten mismatch samples of the
       comparator alone trip at +2.36 to +3.03 %.
     - cycle, repower and vin_late (power_good and the rails)
   * - F4
     - vka lost while ON: the enable shifters keep their state, so the rails stay enabled with
       the reference gone.
     - risks the supply-order sequences
     - Not built: a sense of vka on the vin side needs a bias that exists without vka, and a
       leakage-driven prototype released the shifter only at ff. Listed in signoff/pending.
     - none yet
   * - F5
     - The filter pole of 2 Mohm and 2 pF is 40 kHz, not 40 Hz as the plan said.
     - minor
     - Figures corrected. The filter takes the pair's charge at the enable edge, and the OTA
       no longer releases its branches at the enable.
     - kick
   * - F6
     - A lockout shifter that resolves to out low with vka absent would turn the 10 Mohm
       divider on.
     - risks power-down current
     - Accepted: the switch is driven from the complementary output, at vin in that state.
     - benches/blocks/lvlshift.sp and uvlo.sp

Review of the over-voltage discharge plan
-----------------------------------------

With the drawn OTA simulated from its extraction, the 0.5 V rail's light-load wake overshoots
further (block bench at tt: +2.79 % against +2.36 % on the schematic; sequenced wake at tt:
+3.48 % of vref at 112 us) and passes its over-voltage trip, so power_good waits for the 0.5 uA
bleed. The plan was a bare NMOS from the rail to vss, gated by the over-voltage flag over_0v5.
A reviewer with only the specification and the one-page plan worked the cases below by hand.
The discharge was then built as changed by D1 and D2 (doc/notes/wake-discharge.md).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - D1
     - Released at the flag's clear level (about +2.1 % of vref), the rail stays there, since
       only the bleed moves it. With the trim at +1.2 % (code 8 at tt) that is +3.3 % of
       nominal at power_good, against 3 %.
     - blocks the plan
     - Accepted. A comparator (xdc5, an ovcmp) on a 98.5 % tap of the 1 Mohm bleed (still
       0.5 uA) against vref sets near +1.4 % and clears near +1.1 % of vref. The trim's half
       step (1.2 %) plus the release level stays inside 3 %: 2.66 % at power_good at tt.
     - cycle, wake_full, vin_late, repower at every corner
   * - D2
     - A bare NMOS gated at vka carries 2x or more over process and temperature, and with a
       few us of comparator delay it can pull the rail under vref and restart the overshoot.
     - blocks the plan as sized
     - Accepted. The sink is a 0.3 by 4 um lv NMOS gated at vka, 8.6 to 9.3 uA at 0.5 V over
       the three corners at their own temperatures (scripts/sim.sh). Not run: ff at 0 C and ss
       at 70 C.
     - cycle (rails after the release)
   * - D3
     - The measured flag stayed high well past the point where the bleed would have cleared
       it, so the hysteresis or the offset differs from the plan.
     - must be simulated
     - Explained: in the cycle deck the 500 uA and 50 uA load steps at 200 us pulled the rail
       back into the window, and the 206.5 us wake is that edge plus the settling count. The
       light-load wake alone would take longer.
     - cycle at tt (run in doc/notes/extracted-coupling.md's folder)
   * - D4
     - The 1.0 V rail's light-load peak (+1.6 % at tt) has under 1 % to its trip, and its 100 nF
       bleeds at 0.001 %/us.
     - must be simulated
     - Open. The 1.0 V rail has no discharge; the whole-macro rows at every corner bound it.
     - cycle, vin_late, repower
   * - D5
     - The model must gain the discharge, or model_wake_up misses.
     - blocks landing
     - Accepted: the model gains the discharge, with its levels and current from block benches.
     - model
   * - D6
     - A re-enable with the rails still charged may find the flag up before vref is valid.
     - must be simulated
     - The discharge comparator is enabled with the reference, like the window's. A
       re-enable with charged rails is the repower bench (en low for 3 us); the longer gaps
       were not run.
     - repower
   * - D7
     - With vin late the rail can exceed the lv rating of the NMOS.
     - minor
     - Open: the lv NMOS is rated for 1.2 V plus margin, and vin_late_range_0v5 bounds the
       rail's highest reading with vin late.
     - vin_late

Review of the second landing
----------------------------

The landing of c3b33c0 was read by a reviewer with no part in it, who ran transients of its
netlists (drawn cells from their reduced extraction) at tt with trim code 8 unless said. The
cases below failed there, or passed only at the locked corners. S4 to S6 (supply faults and
the stability of the reference buffer and the current limit) are not answered in this table
and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - power_good can drop in ON after an ordinary load release: the 1.0 V release overshoots
       +1.77 % at tt against an over-voltage trip at +2.16 % of vref with about 0.29 % of
       sigma, and only the bleed brings the rail back.
     - risks power_good in ON
     - A discharge on the 1.0 V rail (set about +1.2 %, release about +0.75 %), and the
       sequencer filters an over-voltage flag in ON for OV_FILTER_CYCLES while a rail below its
       window still drops power_good at once.
     - on_events and its mismatch rows (no rail under its window, over-voltage flags within the count, 10 samples at tt, ss and ff), discharge_1v0_set_mismatch and discharge_1v0_release_mismatch, pg_held on the cycle, sequencer_bench
   * - S2
     - The 3 % rows close only at the locked corners: the trim residual (up to 1.2 %), drift,
       both OTA offsets and the divider, and the 0.5 V discharge's release add to 3.4 % at ff.
     - risks function and wake_rails under mismatch
     - The reference's core mirrors and NMOS pair grew at the same W/L, which cuts the sigma of vref from 3.3 to 1.3 % at tt (extracted), and the trim step narrowed from 2.4 to 1.58 %, so half a step is 0.79 % (doc/notes/ref-trim-step.md).
     - trim_residual and trim_residual_mismatch (within 0.8 % at the trim condition), trim_code_inside and its mismatch row; the mismatch run of the whole wake (doc/mismatch-wake.md, run /work/runs/me/mw_cycle): every error at power_good within 3 %, at most 2.12 %, 28 of 30 samples with values
   * - S3
     - At tt the 1.0 V rail reads 2.8 to 3.0 % high at power_good in several wakes: trim
       residual plus a wake overshoot that bleeds at 0.05 mV/us.
     - thin margin on wake_rails
     - The closed-loop soft start removes the wake overshoot (next table), and the trim
       residual shrinks with S2.
     - wake_rails_margin and wake_rails_full_load_margin (within 2 %; see signoff/pending for the corners that still miss)
   * - S7
     - The cycle at ss with vin at 1.8 V and 70 C misses wake_up (208.1 us) and wake_rails
       (3.67 %), because power_good waits for the 1.0 V overshoot to bleed back.
     - blocks wake_up and wake_rails at a crossing
     - Mended with S1 to S3. The whole wake runs at every process corner and both ends of vin
       and temperature (make crossings), and this crossing is kept in CI as rows
       wake_up_slow_hot and wake_rails_slow_hot.
     - wake_up_slow_hot and wake_rails_slow_hot on the cycle at ss with 70 C; the twelve whole-wake crossings of make crossings (doc/crossings.md)
   * - S8
     - In one of nine ff mismatch samples the 1.0 V rail overshot to 1.084 V at the end of its
       open-loop ramp, the race between the limit detector and C_z going the wrong way.
     - blocks vout_1v0 and wake_up in that sample
     - The closed-loop soft start: the loop follows a ramped reference, so the current limit
       no longer sets the ramp and no catch at the top is needed.
     - wake_peak_1v0 at the locked corners; the mismatch run of the wake (doc/mismatch-wake.md, run /work/runs/me/mw_cycle): the 1.0 V rail peaks at most +1.69 % in the 28 samples with values; the 0.5 V rail's wake peak reaches +4.00 % and is listed in signoff/pending (wake_peak_0v5)

Review of the closed-loop wake plan
-----------------------------------

The plan (a soft-start input on each OTA, a discharge on the 1.0 V rail, and an over-voltage
filter in ON) went on one page to a reviewer with only the specification and that page, who
worked the cases by hand and with small runs on the kit's models (rhigh, MIM, the three-input
pair, a 200-sample run of the sense divider, the discharge NMOS over corners). The plan was
revised before anything was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A re-enable with the outputs still charged: the soft-start capacitor restarts from vss,
       both windows are good at once and power_good rises about 22 us after en_1v0 while ss
       still holds the pass device off. A 10 to 500 uA step then drops the 1.0 V rail by 150
       to 240 mV with power_good high.
     - blocks load_step_dip and vout_1v0 in that mode
     - While a rail is disabled its soft-start capacitor is held at that rail's own feedback
       node, so a charged rail restarts its ramp from where it sits.
     - repower (en low for 3 us with both outputs charged)
   * - P2
     - An RC ramp from vka through rhigh spreads 2.6 to 1 over the corners; at ss, 0 C, 1.14 V
       the two ramps take 88 to 99 and 36 to 40 us and the wake 202 to 230 us.
     - blocks wake_up
     - The ramp is linear, charged by a fixed fraction of the OTA's own bias (vref across
       rhigh), so vka leaves it and the slope follows the current limit.
     - wake_up, wake_up_full_load and wake_up_slow_hot
   * - P3
     - At bcs passives, 70 C, vka 1.26 V and 500 uA the RC ramp asks for 3.9 mA, above the
       limit, so the limit and the C_z hold act mid-ramp and the old catch returns.
     - risk of the old overshoot
     - The slope is sized to ask for at most about 0.8 of the limit, which follows the same
       rhigh, at every corner and crossing.
     - wake_inrush and wake_peak_1v0. As built, a discharged 1.0 V rail still rises on its current limit to about 90 %, because a loop that carried the whole ramp let C_z follow the gate down and overshot more (doc/notes/loop-soft-start-cz.md).
   * - P4
     - The 0.5 V ramp with 50 uA asks for 290 uA nominal against 286 uA available at ss, and
       401 uA with fast passives at 0 C.
     - risk of the 0.5 V catch returning
     - The 0.5 V slope is sized for about 0.8 of what its pass gives at ss.
     - wake_rails and wake_rails_margin; with fast resistors at 70 C and 1.8 V the 0.5 V ramp still asks for 1.2 to 1.6 times what its pass gives (doc/notes/loop-soft-start.md)
   * - P5
     - With xmp_ss as large as a pair device it still carries 2 to 6 % of its side 150 mV
       past vref, which leaves 0.2 to 0.9 % on the rail, against the plan's 0.1 %.
     - low
     - xmp_ss is narrower than the pair devices, and the handover is taken from simulation.
     - function and function_tt; xmp_ss is an eighth of the pair side
   * - P6
     - With vin after en the plan named the wrong rail; the 1.0 V rail would lose its soft
       start if its ramp ran before vin.
     - risk
     - The lockout holds the sequencer in REF until vin is good, so both ramps start with vin
       above about 1.7 V.
     - vin_late
   * - P7
     - The 1.0 V discharge's release (+0.75 %) sits about 0.25 % above the regulation band at
       3 sigma; a 0.5 um sense divider alone has 0.52 % at 3 sigma. A sample whose release
       falls inside the band keeps 46 to 100 uA standing.
     - risks quiescent_current in such a sample
     - The sense divider is at least 2 um wide, and the set and release levels are held
       against the regulation point by mismatch rows at tt, ss and ff.
     - discharge_1v0_set_mismatch and discharge_1v0_release_mismatch (benches/blocks/discharge_1v0.sp)
   * - P8
     - The over-voltage filter has no upper bound: power_good holds for the count at any
       level above the trip.
     - risk to the 3 % window of power_good
     - Not changed: no unfiltered hard trip was added. The count is short (24 cycles,
       18.75 us), one per rail, and the ON-events bench shows no ordinary event above the
       trip for longer than the count. A fault that drives a rail above +3 % in ON keeps
       power_good high for up to 18.75 us.
     - on_events_over and on_events_over_mismatch
   * - P9
     - The plan left open en falling during a count, two flags sharing one count, and how an
       under-voltage rail is checked.
     - low
     - One count per rail, never restarted by the other; the under-voltage check is a level
       every cycle; en takes priority. The sequencer testbench covers each case.
     - sequencer_bench


Review of the reference's thick-oxide bias plan
-----------------------------------------------

The trim ran out of codes where the passives run against the MOS corner (X1). The change that
answers it (a thick-oxide CTAT diode, its bias voltage scaled to the buffer's level by a
divider, and the core pair at four times the W/L) was planned on one page and given to a
reviewer with only the specification and that page, who worked the cases below by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - X1
     - MOS against passives corners: the trim ends on codes 15 and 0, and power_good rises
       with a rail 7 % off.
     - blocks vout_1v0, wake_rails
     - Thick-oxide CTAT diode (doc/notes/ref-trim-crossings.md).
     - signoff/passives.toml
   * - T1
     - The core pair's W/L grows four times, so every mirror of xmn1 drops to a quarter of its
       current; xmtail at 6/3 um copies a 12/6 um device at another length.
     - risks the buffer and anything else on nbias
     - Only xmtail mirrors nbias (the sinks mirror the buffer output through sink_gate). xmtail
       is one more 12/6 um unit of xmn1, in the same row.
     - startup, cycle and kick at tt, ss and ff
   * - T2
     - vcore follows the hv threshold while the buffer pair's Vgs follows the lv one, so the
       buffer tail loses 10 to 33 mV of Vds at ss against the landed design.
     - risk
     - Measured on the schematic at vka 1.14 V: the tail keeps at least 0.193 V (ss, bcs, 0 C)
       against 0.211 V before, twice the 4 Vt it needs. No change.
     - reference_startup, vref_kick
   * - T3
     - fast_mos_slow_passives lands near code 13, one code from the end, so mismatch at that
       crossing would push 6 to 9 % of parts to code 15.
     - low
     - The crossings run nominal in signoff/passives.toml, as the specification's crossing
       check asks; the locked corners carry the mismatch rows. Stated in the datasheet.
     - trim_code_inside in signoff/passives.toml
