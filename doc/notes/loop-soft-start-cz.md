# C_z through a ramp under the loop

## Symptom

The first soft-start input followed the plan: xmp_ss a quarter of xmp2 or narrower, so that the
loop carries the whole ramp and the current limit never acts. The closer the wake came to that,
the more both rails overshot at the top of the ramp. With xmp_ss at the pair's own W/L (5/1 um)
the 1.0 V rail never reached the limit and peaked at +2.9 % (tt) and +4.0 % (ff) at full load.

Block figures, schematic OTA, `/work/runs/loops/w1set.sh TAG OTA` (which runs `scripts/sim.sh
CORNER benches/blocks/ldo_1v0_wake.sp` at 0 and 500 uA), C_ss 74 um, peak against the enabled
operating point, run folders `/work/runs/loops/w1_TAG_CORNER_LOAD`:

| xmp_ss (W/L) | Run tag | Peak at 0 uA, tt / ss / ff | Peak at 500 uA, tt / ss / ff | Inrush at tt |
|---|---|---|---|---|
| 5/1 um | l1 | 1.94 / 1.05 / 2.47 % | 2.92 / 0.97 / 3.99 % | 2.22 mA |
| 10/4 um | w10 | 1.35 / 0.95 / 1.97 % | 1.80 / 0.77 / 1.80 % | 3.68 mA |
| 5/4 um | a | 0.96 / 0.80 / 1.40 % | 0.71 / 0.42 / 0.54 % | 3.68 mA |
| 2.5/4 um | w2 | 0.75 / 0.53 / 1.01 % | 0.06 / 0.00 / 0.09 % | 3.68 mA |

## Cause

While the loop carries the ramp (1.3 to 2.9 mA into 100 nF), the gate sits about 0.4 V below its
light-load level, and C_z follows it through the load shunt, which is wide open at that current.
At the top the pass current must fall to the load, so the gate and C_z must come back up. That
is about 12 pC for the OTA's output, at about 20 uS of transconductance, and the rail stays
above vref until the charge has moved. At light load R_0 C_z (100 us) then sets the tail. The
handover from ss to vref takes a few nUT of ss, about 10 us, far too short to hide this.

Holding C_z for the whole ramp does not work either. With an ideal flag holding C_z while ss was
under 0.6 V (run `wv_flag_tt_0`), the loop had no lag network at the gate and relaxed at about
a 10 us period, with the pass current swinging from 0.06 to 2 mA.

## Fix

xmp_ss is one 2.5/4 um finger, an eighth of xmp2. In strong inversion it sits about 150 mV
above xmp1's gate at equal current, so a discharged rail first rises on the current limit with
C_z held at its precharge, and the loop takes it over near 90 % and follows ss for the rest. C_z
then starts the handover close to its precharge and has little to move. The ss ramp still sets
the pace of that last part and of every wake that starts from a charged rail. The design with
its figures is in loop-soft-start.md.
