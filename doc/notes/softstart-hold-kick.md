# Soft start: the hold that kicked vref

## Failure

The landing CI of 8f2651a failed vref_kick at ff with 9.36 % against 1 %, and a rerun here
(`signoff sim signoff/witra.toml kick --corner ff`, run folder /work/runs/me/kick_ff, reference,
OTA and divider extracted, the rest schematic) gave the same. The kick came when the 1.0 V rail
was disabled while the 0.5 V rail ran: vref went from 0.498 to 0.545 V within 10 ns of the
enable edge and fell to 0.486 V before it settled.

## Cause

The OTA sources ib/16 into ss whenever it is biased, and ss had risen to 1.41 V with nothing to
stop it. At disable the soft start's hold switch tied ss, with the 8.7 pF of C_ss on it, to the
1.0 V rail's feedback node, whose own impedance is the divider's 250 kohm and a few hundred
femtofarads. The node jumped from 0.50 to 1.33 V. That node is also the input of the rail's
over-voltage comparator, whose other input is vhi on the reference string; the comparator's
pair carried the step onto vhi (+76 mV) and the string onto vref.

## Fix

netlist/softstart.sp now keeps C_ss away from the feedback node's charge:

- a switch (hv NMOS on en_h) joins ss to C_ss only while the rail is enabled;
- while disabled, ss and its ramp current go to vss through a tie NMOS, so at enable a
  discharged rail's OTA sees no step;
- a PMOS clamp, gate on the feedback node, sinks ib/16 once ss is a Vsg above that node, so C_ss
  holds about 0.9 V above it in ON instead of up to vin;
- the hold reaches the feedback node through 10 Mohm (87 us with 8.7 pF), so what C_ss holds at
  disable lifts that node by tens of millivolts, not by 0.8 V.

Figures with the fix, from the clean-clone `.ci/run` of 2001142 (reference, OTA and divider
extracted, the soft start from its schematic): vref_kick 0.51, 0.37 and 0.59 % at tt, ss and ff,
rail_kick at most 0.054 %. The whole-macro wake barely moved: the cycle gave 137.0, 187.8 and
114.3 us with 0.79, 1.78 and 0.94 % at power_good at tt, ss and ff, and 166.7 us with 0.14 % at
ss and 70 C, against 135.4, 185.4, 112.0 and 163.5 us in the CI of a13ee60; repower 0.27 to
0.69 %.

## On the way

- Long hold NMOS (0.5/40 um) and no switch: its gate charge coupled the enable edge into the
  feedback node (-0.17 V) and vref_kick read 2.4 % at ff.
- Switch, 5 Mohm hold and an LV PMOS clamp with its body on ss: vref_kick 0.67 % at ff, but the
  kick bench's operating point at ss failed gmin and source stepping, and the transient
  fallback returned a dead circuit. The same with an hv clamp, body on ss. With the body on vin
  it converged; the body effect raises the clamp to about 0.9 V above the feedback node.
- Tie to the feedback node instead of vss: the charge on ss itself, some 70 fF, still reached
  the node at disable, and vref_kick read 0.96 % at ff.
- Clamp at 2/1 um in place of 0.5/2 um: vref_kick 0.59 % at ff as well, but ac_0v5 at ff lost
  its operating point while its loop was still broken by a 1 MH inductor
  (ac-break-fallback.md), and the smaller clamp was kept.

## The loop-gain benches

The clamp's gate on the feedback node is a second path from the rail back into the OTA, through
xmp_ss. ac_1v0 and ac_0v5 break the loop at the OTA input only, so with the clamp on the return
side the second path closed a positive loop of about 20 dB, and the measured loop read -180
degrees at 1 mHz. Both benches (and their plot copies) now hang the clamp's gate from loop_in,
the driven side of the break, as they do the OTA input.
