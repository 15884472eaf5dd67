# Wake-up at full load leaves the 1.0 V rail low at power_good

C_z is precharged to the pass device's light-load gate voltage while the rail is off. A wake
with 500 uA already on the 1.0 V rail needs the gate several hundred millivolts lower, and until
C_z follows through R_z (about 0.2 ms) the OTA carries that difference at its mid-band gain.

- Symptom (`signoff sim signoff/witra.toml wake_full`, schematic): the 1.0 V rail sits at
  0.9645 V when power_good rises at tt (3.5 % low) and 3.7 % low at ss, and is still 1.9 % low
  120 us later at tt. At ff the error is 2.4 %. The wake-up time itself stays within 200 us at
  every corner (128, 174 and 109 us).
- The light-load wake of the cycle bench ends within 2 % at every corner, so only the loaded
  case misses.
- Not fixed yet. A longer settling count cannot wait out a 0.2 ms tail inside the 200 us
  wake-up budget. The candidates are a switch that bypasses R_z for the first tens of
  microseconds after en_h, so that C_z follows the gate at once, or a precharge point between
  the light-load and full-load gate voltages with more mid-band gain. wake_rails_full_load stays
  in signoff/pending until then.

## Fix

The lag resistor now follows the load (loop-load-shunt.md), so C_z moves to the full-load gate voltage with a time constant of about 20 us instead of 0.2 ms, and C_z is held at its precharge through the inrush ramp (loop-inrush-hold.md). In the block wake bench at tt the full-load wake is 1.9 % low 20 us after the rail crosses 95 % and 1.5 % low 20 us later. `signoff sim signoff/witra.toml wake_full` (schematic) now gives 1.71 % at power_good at tt (wake-up 115.1 us), 1.70 % at ss (144.8 us) and 1.05 % at ff (94.8 us).
