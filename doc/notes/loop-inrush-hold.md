# C_z through the inrush ramp

With C_z at 30 pF instead of 144 pF, the lag capacitor no longer rides out the wake ramp. The 1.0 V rail therefore opens its lag network at the C_z end while the current limit acts, and the 0.5 V rail keeps the landed connection. Figures are from the schematic, a wake prototype of the block (stand-in reference, enable at 10 us, error read 20 us after the rail crosses 95 %).

## 1.0 V rail: C_z dragged down by the ramp

- Symptom: the light-load wake overshot to +3.8 % and was still +3.1 % 190 us later, and the full-load wake peaked at +4.1 % (tt).
- Cause: for the whole ramp (about 40 us) the OTA holds the gate at its low swing and the current limit holds the pass at 3 mA. C_z discharged through R_0 and the fully open shunt from its precharge toward that gate voltage, 0.7 V in 40 us. After the ramp the gate had to climb back through R_z and the OTA could not carry the current.
- Fix: a copy of the limit's pull-up current is compared with the pass bias sink, which is idle while the rail is enabled. Its output opens a complementary switch between R_z and C_z while the limit acts, so C_z keeps its precharge. The precharge replica now sits at the gate voltage of a 75 uA load. The light-load wake then ends within +0.5 % and the full-load wake within -1.9 % at tt.

## Switch placement

- A PMOS switch alone between the gate and R_z was nearly off at ss, 1.8 V and full load, where the gate sits at 0.78 V. The lag network was then cut and `sim.sh ss benches/blocks/ldo_1v0_ac.sp` gave 17 deg at full load. The switch is now complementary.
- The first version also shorted the sense mirror while limiting, and put the switch at the gate end. The whole macro then failed its operating point at ss (`signoff sim signoff/witra.toml ac_1v0 --corner ss`, gmin and source stepping both failed after the trim search). Each part alone converged. The switch moved to the C_z end, where the replica current no longer comes out of C_z, and the short was dropped.
- The full-load operating point at ss still failed once the OTA kept its bias while disabled. A 10 Mohm pull-down on limiting mended it. It also lets C_z reconnect later at the end of the ramp, and the light-load wake in the block prototype went from +0.78 % to +1.51 % at tt (+1.4 % still 20 us later, decaying at the bleed rate). This is open: a weaker pull-down, or one that acts only at DC, should recover the difference.
- The same stand-in bench first fed the pass bias from an ideal current source, which drove the idle bias pin to -0.45 V and hid the limit detector. The block benches now model the sink with the same compliance as the bleed.

## 0.5 V rail: no hold

- Symptom: with the same switch (driven by a 1/400 copy of the pass current against the bias sink) the 0.5 V light-load wake peaked at +7.2 % (tt).
- Cause: this rail has no current limit, so its ramp runs at the pass device's full current. At the end of the ramp C_z, pulling the gate up through R_0, is what stops the pass quickly. With C_z held away the OTA's pull-up alone was too slow.
- Fix: no switch. The landed precharge point (0.5 uA load) is kept, which gave +1.1 % at light load and +0.2 % at full load in the block bench at tt. The whole core settles more slowly (`sim.sh tt benches/blocks/enable.sp`), because the bleed alone pulls an overshoot back down.

## Re-enable with the output charged

A block prototype drops en for 3 us at light load and pulls C_z to vin (no charge) while the rail is off, the worst state the precharge can leave it in. The rail then dips by 0.79 %, 0.72 % and 0.74 % on 1.0 V and 0.82 %, 0.83 % and 0.80 % on 0.5 V at tt, ss and ff, and never rises. With C_z left as the precharge leaves it, `sim.sh tt benches/blocks/enable.sp` moves the 1.0 V rail by 0.11 % and the 0.5 V rail by about 1 %.
