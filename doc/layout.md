# Core layout

The core is drawn by layout/core.py, a klayout.db script on the kit's PCells with one function
per cell. Placement and wiring are written out by hand. `make layout` writes build/layout/CELL.gds,
and signoff/core.toml judges the drawn cells: the 1.0 V feedback divider (div), the OTA (ota)
and the reference (ref).

## Divider

![div layout](img/div_layout.png)

Each 328 um rhigh unit (2 um wide, 250 kOhm) is four 82 um segments in series, joined by Metal1
straps at alternate ends. Every segment has the same direction, orientation and pitch (3 um), also
across unit boundaries. Both ends of a unit are at the bottom of the row, where Metal1 stubs drop
to three Metal2 tracks (top, t1, mid) and to the vss rail.

The units are placed in one row in the order rd1 r1 r3 r4 r2 rd2:

- The upper half (r1, r2) takes the outer slots and the lower half (r3, r4) the inner ones. Both
  halves have the same centroid, so a linear gradient along the row cancels in the ratio. The
  order rd1 r1 r3 r2 r4 rd2 leaves the halves one slot apart and would not.
- The dummies are full units tied to vss, so the outer units have the same neighbours as the inner
  ones.
- r3 and r4 are adjacent, so b1 is a single Metal1 strap.

A ptap1 under the vss rail ties the resistors' substrate to vss. The 12 x 12 um MIM sits to the
right of the row. Its top plate (TopMetal1) is top and its bottom plate (Metal5) is mid, each
brought down to its Metal2 track by a via stack.

The 10 fF wiring estimate on the feedback net used to sit inside div.sp. It now sits in
ldo_1v0.sp (and the copy in benches/ac_1v0.sp) as cvfb, because an ideal element cannot be drawn
and the extracted cell carries its own wiring capacitance.

| Port | Layer | Net |
|---|---|---|
| top | Metal2 | 1.0 V rail |
| mid | Metal2 | feedback to the OTA (vfb) |
| vss | Metal1 | ground and substrate |

## OTA

![ota layout](img/ota_layout.png)

The OTA is drawn in rows, bottom to top: the resistors and the filter MIM, the NMOS devices, the
PMOS devices on vin and the input pair in two rows. Every row has its own Metal2 tracks, one per
net, below the devices for sources, drains and ties and above them for gates. A Metal3 line per
net in a channel at the left edge joins a net's tracks across the rows, and the ports are labelled
on Metal2 where their lowest track meets the channel.

The kit's MOS PCells leave the gate poly uncontacted, so `Row.mos` draws a poly strap with one
contact per finger above the active area. A substrate or well tie sits between every two devices
to meet the 20 um latch-up rules (LU.a, LU.b), and one ThickGateOx box covers each row.

Matching:

- The input pair (xmp1 as A, xmp2 as B) is eight 5 um by 4 um fingers in two rows, D A B B A D
  over D B A A B D. Both sides have the same centroid in x and in y, so linear gradients in
  either direction cancel in the offset. The dummies (D) have every terminal on tail and give the
  outer fingers the same neighbours as the inner ones.
- Every pair finger sits in its own n-well with its own ntap on tail, as the schematic asks.
- The folding sinks xmn1 and xmn2 are side by side in the NMOS row in the same orientation, and
  so are the mirror devices xmp5 and xmp6 in the PMOS row.

The four rhigh resistors are chains of equal 0.5 um wide segments at a 1.5 um pitch, each with an
even number of segments so that both ends are at the bottom:

| Resistor | Length | Segments |
|---|---|---|
| xrpb | 3676 um | 40 x 91.9 um |
| xrp | 68 um | 2 x 34 um |
| xrn | 432 um | 6 x 72 um |
| xrf | 735 um | 10 x 73.5 um |

The 36.5 um filter MIM (xcf) has its top plate on innf and its bottom plate on vss.

The wiring estimates on ib (cbp) and out (cout) were moved up into ldo_1v0.sp and ldo_0v5.sp and
their copies in benches/ac_1v0.sp, benches/ac_0v5.sp, the block loop-gain benches and the plot
decks, as cib_ota and cgate. The estimates on internal nets (cbn, ctail, cf1, cf2, cx) were
removed from ota.sp, because the extraction now carries the real wiring there and signoff's LVS
refuses ideal elements.

| Port | Layer | Net |
|---|---|---|
| vin | Metal2 | supply and PMOS bulk |
| vss | Metal2 | ground and substrate |
| inp | Metal2 | feedback input |
| inn | Metal2 | reference input, through the 2 Mohm filter |
| out | Metal2 | output to the pass gate |
| en_h | Metal2 | enable, high active |
| ib | Metal2 | bias current from the reference |

## Reference

![ref layout](img/ref_layout.png)

The reference is drawn in the style of the OTA. Its rows are, bottom to top:

| Row | Devices, left to right |
|---|---|
| resistors | xcdly, xcc, xrz, the tap string, xrkick, xrc1, xrc2, xrb1, xrb2, the bias divider xrd1 to xrd16 |
| lv PMOS mirrors | xmout, xmmir, xmload_b, xmload_a, xmp3a, xmp3b, xmp2, xmp1, xmp3c, xmp3d, xmkick_up, xmcmp_tail, xmdly_src, xmlow_p |
| lv PMOS switches | delay switch and ready buffers, enable and start-up switches, trim inverters, the ready pair |
| lv NMOS | ready detector, enable and start-up switches, xmleak, clamp, trim inverters, the buffer pair, the ready mirror |
| trim mux | the 30 switches xmsel* |
| hv NMOS 1 | xmn1 and xmn2, xmtail, the CTAT diode xmn3 |
| hv NMOS 2 | one half of xmbleed |
| hv NMOS 3 | xmsink_ref and the other sinks |
| hv NMOS 4 | the other half of xmbleed |

Each row has its own Metal2 tracks, and the Metal3 channel at the left edge (65 nets) joins the
tracks of a net across rows. A net that stays on one track, such as the string's inner nodes and
the mux's inner nodes, gets no channel slot. Every port is labelled on Metal2 where its lowest
track meets the channel.

A net's wiring grows with the distance of its farthest device from the channel and with the
rows that it spans. The buffer and the ready delay are the nodes that care, so the MIMs, xrz and
the top of the string are placed next to the channel, the PMOS mirror row lies right above the
resistors with xmout first, and the ready detector comes first in its two rows.

Every PMOS has its bulk on vka and every NMOS on vss, so each PMOS row lies in one n-well on vka
and the NMOS rows share the substrate. Ties sit between groups of devices, so that no active
area is more than 20 um from one (LU.a, LU.b). Each hv NMOS row has one ThickGateOx box. The lv devices with L = 0.13 um get
a 0.34 um poly pad under the gate contact, and the 0.15 um wide xmleak keeps the dog-bone active
that the PCell draws.

Matching:

- The string's units (xrs_top, xrs0 to xrs18) are side by side at one 1.5 um pitch, every segment
  0.5 um wide and in the same direction, so the tap ratios depend on the lengths alone. A shorted
  pair of segments at each end gives the end units the same neighbours as the inner ones.
- xmn2 is drawn as eight pieces of two 6 um by 6 um fingers, the finger of xmn1, with xmn1 in
  the middle and a shorted dummy at each end. The 1:8 pair has one centroid. xmtail is one more
  such piece, and the thick-oxide CTAT diode xmn3 (two 3 um by 12 um fingers) closes the row.
- The bias divider's sixteen 87.5 um units sit side by side at the string's pitch, the six
  above vcore in slots 2, 5, 7, 8, 10 and 13, so both parts of the 10/16 ratio share one
  centroid, with a shorted unit at each end.
- Every sink is made of the 1 um by 4 um finger of xmsink_ref, in pieces of at most five fingers
  between ties, all in one orientation. xmsink_ref is in the middle of the sink row. The pieces of
  xmota1, xmota2 and xmpass1 are split evenly to both sides of it, and the two halves of xmbleed
  lie in the rows below and above, so each sink's centroid is near xmsink_ref.
- The PMOS mirrors share one row and one orientation, between shorted dummies. The core mirrors
  are 6 um by 12 um, the others keep the 4 um length. The four units of xmp3 sit two on either
  side of xmp2 and xmp1, so the 4:1 copy shares their centroid.
- The buffer pair xmin_fb and xmin_ref is side by side between shorted dummies. The ready pair
  xmcmp_tap and xmcmp_core is side by side.

The pieces of xmn2 and of the sinks are parallel devices, which the LVS merges. Every other
device is one PCell with the schematic's w, l and ng. The resistors are chains of equal segments
with both ends at the bottom. The lengths below are rounded to 10 nm per segment, which leaves
every unit within 0.02 % of the schematic.

| Resistor | Length | Segments |
|---|---|---|
| xrs_top | 38.56 um | 2 x 19.28 um |
| xrs0, xrs1 | 77.11 um | 2 x 38.55 um |
| xrs2 | 124.52 um | 2 x 62.26 um |
| xrs3 to xrs17 | 19.60 to 15.74 um | 2 each |
| xrs18 | 999.36 um | 24 x 41.64 um |
| xrz | 400 um | 8 x 50 um |
| xrb1, xrb2 | 116 um | 4 x 29 um |
| xrd1 to xrd16 | 87.5 um | 2 x 43.75 um |
| xrc1, xrc2 | 200 um | 4 x 50 um |
| xrkick | 3086 um | 52 x 59.35 um |

The MIM xcc has its top plate on comp_mid and its bottom plate on vhi. xcdly has its top plate
on delay and its bottom plate on vss.

The wiring estimates cw1 to cw15 left ref.sp. The three on port nets (30 fF on vhi, 20 fF on
vref, 5 fF on ready) stand for wiring outside the cell, so they now sit beside xref in
witra_core.sp and in every testbench that places ref (ref_trim, ref_vref, startup, blocks/ref_kick
and model/ref). The extracted cell carries its own wiring. Its long Metal2 tracks make it much
larger than the old estimates on internal nets, for example 219 fF on nbias against 10 fF and
369 fF on sink_gate against 60 fF (sums over every capacitor on the net in
build/extracted/ref.spice).

| Port | Layer | Net |
|---|---|---|
| vka | Metal2 | keep-alive supply and n-well |
| vss | Metal2 | ground and substrate |
| en | Metal2 | enable, high active |
| trim0 to trim3 | Metal2 | trim code |
| vref | Metal2 | reference output |
| vhi | Metal2 | buffer output, top of the string |
| vtap | Metal2 | 95 % tap |
| ready | Metal2 | ready flag |
| ib_ota1, ib_ota2, ib_pass1, ib_pass2, ib_bleed, ib_cmp1 to ib_cmp7 | Metal2 | bias sink drains |

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit deck, main and maximal rules, one thread, no density | `make drc` | 0 errors |
| LVS, Magic and netgen through signoff | `make lvs` | div: 7 devices and 3 ports match |
| DRC of ota, as above | `make drc` | 0 errors |
| LVS of ota | `make lvs` | 22 devices and 8 ports match |
| OTA offset under mismatch, 3 sigma of 30 samples at 1 uA, extracted (limit 3.8 mV) | `signoff sim signoff/core.toml ota_cell` | 3.39 mV tt, 3.35 mV ss, 3.44 mV ff |
| OTA DC gain at 1 uA, extracted (at least 80 dB) | same | 105.9 dB tt, 103.4 dB ss, 87.8 dB ff |
| DRC of ref, as above | `make drc` | 0 errors |
| LVS of ref | `make lvs` | 142 devices and 23 ports match |
| Wiring capacitance, Magic, C only | `make pex` | div 527 fF, ota 1084 fF, ref 3906 fF |
| Area (signoff's figure) | `make lvs` | div 8356 um2, ota 30620 um2, ref 127458 um2 |
| Ratio error at the operating point, extracted, tt ss ff (limit 0.02 %) | `signoff run signoff/core.toml` | -0.8 ppm |
| Ratio error under mismatch, 3 sigma about the mean of 30 samples, tt (limit 0.3 %) | `signoff run signoff/core.toml` | -0.28 to +0.23 % |
| vref at trim code 8, extracted, tt ss ff (limits 0.455 and 0.558 V) | `signoff run signoff/core.toml` | 0.4820 to 0.5206 V |
| Mean trim step from code 0 to 15, extracted, tt ss ff (limits 1.55 and 1.60 %) | `signoff run signoff/core.toml` | 1.582 to 1.587 % |

The ratio bench is benches/div_ratio.sp. It drives top at 1.0 V rather than from vdd, because the
divider hangs from the regulated rail.

The OTA bench is benches/ota_cell.sp. It closes the loop at DC only, so the operating point gives
the input offset that holds the output 0.8 V below vin, and a second point 0.1 V higher gives the
gain. The schematic gives -0.3, +0.1 and -9.7 uV of systematic offset at tt, ss and ff
(`scripts/sim.sh`, ROOT set to the checkout), and the extraction the same to within 0.1 uV.

The reference bench is benches/ref_vref.sp, with en high, the sinks into 1.0 V, the loads of
ref_trim.sp and the port wiring moved out of ref.sp. It finds the operating point from the running
state and voids the run when the core is off. Codes 1 to 14 still reach 0.500 V while code 8 lies
between 0.455 and 0.558 V, because the taps are 1.58 % apart.

Extracted cell against schematic on the same bench (`signoff sim signoff/core.toml ref_vref
--corner X -j 1` and `scripts/sim.sh X` on netlist/ref.sp):

| Corner | vref at code 8, schematic | extracted | Trim step, schematic | extracted |
|---|---|---|---|---|
| tt | 0.50076 V | 0.50055 V | 1.5795 % | 1.5841 % |
| ss | 0.53623 V | 0.53608 V | 1.5782 % | 1.5820 % |
| ff | 0.47567 V | 0.47529 V | 1.5810 % | 1.5872 % |

The shifts in vref stay under 0.1 %. The extracted step is about 0.005 % larger, because a folded
unit carries one pair of contact heads per segment where the schematic's single device has one,
and the short tap units feel that most.

## In the macro

signoff/witra.toml gives every drawn cell its layout key, so every witra bench simulates the
drawn cells from their extraction and the others from the schematic with their estimated wire
loads. `make extract` writes the same extractions to build/extracted/, with a reduced copy of
each (fingers and segments joined, coupling capacitors decoupled to vss,
doc/notes/extracted-coupling.md) that signoff/witra.toml, scripts/op_guess.py and the datasheet
plots simulate (scripts/netlists.py picks the netlist of each cell). After a layout change `make op-guess` must be run again, because the extracted nets
are named after their place in the cell.

## Layout fault

tests/faults/div_mid_label.patch moves the divider's mid label onto the t1 track, between r1 and
r2, a slip that leaves every shape in place. signoff/core.toml plants it with `make layout` and
its LVS of div fails (the MIM's bottom plate and the string's midpoint are no longer on port mid).

