Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against
the specification and the locked limits, and fixed where a case failed. A second review of the
plan added three more cases (R2-1 to R2-3). The table keeps each failing case, how bad it was,
what changed, and the run that now covers it. Where no run covers a case yet, the table says so
and signoff/pending lists the open part.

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
     - dc prints trim_code and vout_untrimmed. The step (1.25 %) is not yet set from the
       measured spread: at ss the search lands on code 3, so three sigma of mismatch there would
       reach code 0. Listed in signoff/pending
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
     - The transient fallback is switched off (``optran 1 1 1 0 0 0``) and every deck voids
       its run when vref, the reference current or an enabled rail is out of range. A planted
       fault cuts the start-up branch.
     - the fault tests/faults/ref_startup_cut.patch on startup; tests/cases/nonconvergent.sp
       must give no figure (tests/test_decks.py)
   * - DR8
     - OFF with the clock running: the comparators and ready float into the first synchroniser
       flop; the bridges sense and drive at ideal levels.
     - undefined levels, ideal elements
     - pgcmp holds its output low when disabled and ready is low while the reference is off. The
       co-simulation senses and drives through kit standard cells on vka.
     - cycle prints ika_off_ua and pg_fall_cycles
   * - DR9
     - iq at tt, 2.0 V, 27 C leaves out about 0.8 uA of clocked flops.
     - quiescent figure low by about 1 uA
     - iq runs witra_seq as its synthesised netlist on the kit's standard-cell SPICE and prints
       the analog and logic parts beside their sum.
     - iq prints iq_analog_ua, iq_logic_ua and iq_ua, but with the sequencer co-simulated: its
       synthesised netlist stops in ngspice with 'timestep too small'. Listed in signoff/pending
   * - DR10
     - The CPU table left out the faults, the drawn core and the build.
     - CI time at risk
     - Every fault aims at the shortest bench that shows it.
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
