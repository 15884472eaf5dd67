# Core layout

The core is drawn by layout/core.py, a klayout.db script on the kit's PCells with one function
per cell. Placement and wiring are written out by hand. `make layout` writes build/layout/CELL.gds,
and signoff/core.toml judges the drawn cells. So far the 1.0 V feedback divider (div) is drawn.
The reference and the OTA follow.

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

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, kit deck, main and maximal rules, one thread, no density | `make drc` | 0 errors |
| LVS, Magic and netgen through signoff | `make lvs` | 7 devices and 3 ports match |
| Ratio error at the operating point, extracted, tt ss ff (limit 0.02 %) | `signoff run signoff/core.toml` | -0.8 ppm |
| Ratio error under mismatch, 3 sigma about the mean of 30 samples, tt (limit 0.3 %) | `signoff run signoff/core.toml` | -0.28 to +0.23 % |

The ratio bench is benches/div_ratio.sp. It drives top at 1.0 V rather than from vdd, because the
divider hangs from the regulated rail.
