# Core layout

The core is drawn by layout/core.py, a klayout.db script on the kit's PCells with one function
per cell. Placement and wiring are written out by hand. `make layout` writes build/layout/CELL.gds,
and signoff/core.toml judges the drawn cells. So far the 1.0 V feedback divider (div) and
the OTA (ota) are drawn. The reference follows.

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

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit deck, main and maximal rules, one thread, no density | `make drc` | 0 errors |
| LVS, Magic and netgen through signoff | `make lvs` | div: 7 devices and 3 ports match |
| DRC of ota, as above | `make drc` | 0 errors |
| LVS of ota | `make lvs` | 20 devices and 7 ports match |
| Wiring capacitance, Magic, C only | `make pex` | div 527 fF, ota 1053 fF |
| Area (signoff's figure) | `make lvs` | div 8356 um2, ota 28352 um2 |
| OTA offset under mismatch, 3 sigma of 30 samples at 1 uA, extracted (limit 3.8 mV) | `signoff sim signoff/core.toml ota_cell` | 3.39 mV tt, 3.35 mV ss, 3.44 mV ff |
| OTA DC gain at 1 uA, extracted (at least 80 dB) | same | 105.9 dB tt, 103.4 dB ss, 87.8 dB ff |
| Ratio error at the operating point, extracted, tt ss ff (limit 0.02 %) | `signoff run signoff/core.toml` | -0.8 ppm |
| Ratio error under mismatch, 3 sigma about the mean of 30 samples, tt (limit 0.3 %) | `signoff run signoff/core.toml` | -0.28 to +0.23 % |

The ratio bench is benches/div_ratio.sp. It drives top at 1.0 V rather than from vdd, because the
divider hangs from the regulated rail.

The OTA bench is benches/ota_cell.sp. It closes the loop at DC only, so the operating point gives
the input offset that holds the output 0.8 V below vin, and a second point 0.1 V higher gives the
gain. The schematic gives -0.3, +0.1 and -9.7 uV of systematic offset at tt, ss and ff
(`scripts/sim.sh`, ROOT set to the checkout), and the extraction the same to within 0.1 uV.

## In the macro

signoff/witra.toml gives every drawn cell its layout key, so every witra bench simulates the
drawn cells from their extraction and the others from the schematic with their estimated wire
loads. `make extract` writes the same extractions to build/extracted/, from which
scripts/op_guess.py and the datasheet plots take them (scripts/netlists.py picks the netlist of
each cell). After a layout change `make op-guess` must be run again, because the extracted nets
are named after their place in the cell.

## Layout fault

tests/faults/div_mid_label.patch moves the divider's mid label onto the t1 track, between r1 and
r2, a slip that leaves every shape in place. signoff/core.toml plants it with `make layout` and
its LVS of div fails (the MIM's bottom plate and the string's midpoint are no longer on port mid).

