# witra

witra is a hard macro for the always-on domain of an IHP SG13G2 power-management chip. One
sub-threshold MOS reference on the 1.2 V keep-alive rail (vka) feeds two series LDOs on the
input rail (vin, 1.8 to 3.3 V): 1.0 V at up to 500 uA for a switched logic domain, and 0.5 V at
up to 50 uA for analog loads. A small sequencer on vka, written in SystemVerilog, wakes the
reference and the rails in order and reports power_good.

Both rails share the one nanopower reference. The 1.0 V rail is trimmed to 1.000 V within half
a 1.58 % step, and the 0.5 V rail follows the same vref with unity feedback, so one 4-bit code
sets both. The reference's bias voltage rests on a thick-oxide (sg13_hv) NMOS diode, whose
threshold spreads about half as far over the process corners as an lv device's. The 16 codes
therefore hold every MOS corner against either end of the passives: the trim search picks codes
8, 5 and 10 at tt, ss and ff, and 13 and 3 where fast MOS meets slow passives and the reverse
(signoff/passives.toml). Unlike the specification's all-lv reference, its core pair and CTAT
diode are thick-oxide devices, for leakage and for this spread, while its mirrors, buffer and
logic are sg13_lv (doc/notes/ref-trim-crossings.md). Each OTA takes vref through its own RC
filter and keeps its bias running whenever the reference is on, so enabling one rail does not
move the other. Each loop's lag resistor is
shunted by a PMOS channel whose conductance follows a copy of the load current, so the lag
network settles in tens of microseconds at full load and keeps a low zero at light load.

Each rail's power-good is a window (above 95 % of its target, and below an over-voltage trip set about 0.3 % under a
tap at 102.5 %, both against taps of the reference string), and an undervoltage lockout on
vin (about 1.70 V rising) holds the sequencer in its REF state, or takes the rails down through
its DROP state, while the input rail is too low. The 0.5 V
rail's light-load wake overshoots past its window, so a comparator on a tap of its bleed turns on
a 9 uA discharge above about +1.2 % of vref and releases it near +0.75 %. Once power_good is
high, a rail that falls below its window takes it low at once, while a rail above its window
(its over-voltage flag, which the core passes to the sequencer beside pg) takes it low only
after 24 clock cycles (18.75 us), so that a load release or a step of vin that the discharge
brings back does not drop it (doc/notes/witra_seq-ov-filter.md).

power_good reports both rails within 3 % in the cases that CI runs: a wake at light and at full
load (cycle, wake_full), vin arriving after en (vin_late), a re-enable with both outputs still
charged (repower), and in ON through load steps and releases on both rails and vin stepping
between 1.8 and 3.3 V (on_events, nominal and 10 mismatch samples at tt, ss and ff), and at the
two passives crossings (cycle in signoff/passives.toml). The cycle
also reads that power_good stays high from its first rise until en falls (pg_held). It is not
shown for the keep-alive rail lost in ON, for a dip of vin below the lockout, or for a fault that
drives a rail above +3 % in ON, which keeps power_good high for up to the 24-cycle filter.

Both rails wake under a soft start. A third input of each OTA follows a ramp on a MIM capacitor
(the softstart cell), so after a discharged rail has risen on its current limit the loop takes
it over near 90 % and follows the ramp to vref. While a rail is disabled its ramp capacitor is
switched off the OTA and follows the rail's feedback node through 10 Mohm, and in ON a PMOS clamp
holds it about 0.9 V above that node, so that disabling the 1.0 V rail does not kick vref
through that node (doc/notes/softstart-hold-kick.md). The 1.0 V rail has a discharge of its
own, about 70 uA from +1.2 % of its target down to +0.75 % (doc/notes/loop-soft-start.md).

The core (ref, the OTA used by both rails, and the 1.0 V divider) is drawn by layout/core.py on
the kit's PCells, with the OTA's input pair and the divider in common centroid. signoff/core.toml
checks its DRC and LVS and holds one row on each drawn cell alone, and every witra bench simulates
the drawn cells from their extraction and the other cells from their schematic (doc/layout.md).

```
 vka ──┬──────────────┬──────────────────────┐
       │              │                      │
   ┌───┴───┐  vref  ┌─┴──────────┐       ┌───┴─────┐ en, clk, rst_n
   │  ref  ├──┬────►│ ldo_1v0    ├─ vout_1v0     │◄──────────────
   │ trim  │  │     │ ota, pass, │       │ witra_  │
   │ tap   │  │     │ div        │       │ seq     ├──► power_good
   └┬──┬──┬┘  │     └──┬─────────┘       │         │
    │  │  │   │ ┌──────┴─────┐           └┬──┬──┬──┘
    │  │  │   └►│ ldo_0v5    ├─ vout_0v5   │  │  │ ref_en, en_1v0, en_0v5
    │  │  │     │ ota, pass  │             │  │  │
    │  │  │     └────────────┘          lvlshift x2 (vka to vin)
    │  │  └ vtap ─► pgcmp x2 ─► pg_1v0, pg_0v5
    │  └ ready ─► witra_seq
    └ bias sinks ─► OTAs, pass cells, comparators, 1.0 V bleed
```

## Results

The table gives the worst figure of each row over the locked corners (tt 2.5 V 27 C, ss 1.8 V
0 C, ff 3.3 V 70 C, with the keep-alive rail at 1.2, 1.14 and 1.26 V), from the `.ci/run` of
commit a872595 in a clean clone with an empty HOME (CI). "Core extracted" means ref, ota and div
simulated from their extracted layout (reduced as doc/notes/extracted-coupling.md describes) and
every other cell from its schematic with junction areas and estimated wire loads; signoff labels
such rows "on the schematic", since some cells are still schematics. doc/datasheet.md has the
datasheet's curves and tables; signoff/core.toml and signoff/passives.toml gave SIGNOFF PASS in
the same run.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| function_tt, settled error of either rail | at most 3 % | 1.50 % | tt | core extracted |
| function, settled error of either rail | at most 3 % | 1.50 % | tt | core extracted |
| vout_1v0 after trim, 0 and 500 uA, over vin, vka and 0 to 70 C | 0.96 to 1.04 V | 0.993 to 1.007 V | ss, tt | core extracted |
| vout_1v0 after trim, 10 mismatch samples | 0.96 to 1.04 V | 0.988 to 1.007 V | tt | core extracted |
| line_regulation | at most 10 mV/V | 0.19 mV/V | ss | core extracted |
| load_step_dip, 10 to 500 uA in 100 ns | at most 40 mV | 24.7 mV | ff | core extracted |
| phase_margin_1v0, zero and full load | at least 55 deg | 64.7 deg | ff | core extracted |
| phase_margin_0v5, zero and full load | at least 55 deg | 71.2 deg | ff | core extracted |
| reference_startup, vref when ready rises | 0.4 to 0.6 V | 0.467 to 0.560 V | ss | ref extracted, alone |
| wake_up, en to power_good | at most 200 us | 187.0 us | ss | core extracted |
| wake_rails, error at power_good | at most 3 % | 1.42 % | tt | core extracted |
| quiescent_current, 2.0 V, 27 C | at most 20 uA | 16.94 uA, sequencer cells by a stand-in (pending) | tt | core extracted |
| power_down_current, 3.3 V, 27 C | at most 0.2 uA | 1.29 nA | tt | core extracted |
| model_wake_up, model against transistors | at most 10 % | 1.34 % | ff | model |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0, 0 | Icarus | RTL |
| flow_violations, setup and hold slack (5 % derate) | 0, at least 0, at least 0 | 0, 622.9 ns, 0.117 ns | slow and fast corners | sequencer layout |
| wake_inrush (stretch) | at most 5 mA | 4.73 mA | ff | core extracted |
| psrr at 100 kHz (stretch) | at least 40 dB | 46.3 dB | ss, full load | core extracted |
| vout_untrimmed, 3 sigma (stretch) | 0.9 to 1.1 V | 1.033 V at +3 sigma | tt | core extracted |

The project's own rows add cases from the design reviews:

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| vout_0v5_mismatch, 0.5 V rail after trim with mismatch | 0.485 to 0.515 V | 0.495 to 0.505 V | tt | core extracted |
| vout_0v5_power_down, leakage-settled 0.5 V rail | at most 50 mV | 0.06 mV | ff | core extracted |
| pg_after_ref_off, comparators low after ref_en falls | at most 1 cycle | 0.001 cycles | tt | core extracted |
| trim_residual, trim_residual_mismatch, at the trim condition | at most 0.8 % | 0.74 %, 0.79 % | tt | core extracted |
| trim_code_inside, with and without mismatch | codes 1 to 14 | codes 5 to 10, 7 to 9 with mismatch | ss, ff, tt | core extracted |
| settle_1v0_step, settle_1v0_release, 100 us after each edge | at most 1 % | 0.67 %, 0.54 % | ss | core extracted |
| settle_0v5_step, settle_0v5_release | at most 1 % | 0.51 %, 0.57 % | ss | core extracted |
| ref_tc, reference drift at code 8, 0 to 70 C | at most 40 ppm/C | 76.5 ppm/C, missed at every corner (pending) | ss | core extracted |
| vref_kick, rail_kick, either rail enabled or disabled | at most 1 % | 0.59 %, 0.05 % | ff | core extracted |
| model_wake_predicted, the model's own wake-up | at most 200 us | 186.2 us | ss | model |
| pg_held, power_good from its first rise until en falls | at least 0.5 of vka | 1.00 | all | core extracted |
| wake_peak_1v0, 1.0 V rail's highest in the wake | at most 4 % | 1.43 % | tt | core extracted |
| wake_rails_margin, wake_rails_full_load_margin | at most 2 % | 1.42 %, 1.40 % | tt, ss | core extracted |
| wake_up_slow_hot, wake_rails_slow_hot, ss at 1.8 V and 70 C | at most 200 us, 3 % | 168.2 us, 0.27 % | ss, 70 C | core extracted |
| wake_up_full_load, wake_rails_full_load | at most 200 us, 3 % | 194.0 us, 1.40 % | ss | core extracted |
| vin_late_pg, rails at power_good with vin arriving after en | at most 3 % | 1.61 % | tt | core extracted |
| vin_late_range_1v0, vin_late_range_0v5 | at most 4 % and 3 % | 1.38 %, 2.27 % | tt, ff | core extracted |
| repower_pg, rails at power_good after en low for 3 us | at most 3 % | 0.89 % | tt | core extracted |
| repower_range_1v0, repower_range_0v5 | at most 4 % and 3 % | 1.13 %, 1.30 % | tt | core extracted |
| pg_window_high, the 0.5 V rail where power_good falls, against vref | at most 3 % | 2.64 % | ff | schematic |
| the same, and the discharge's set, release and margin, 10 mismatch samples a corner | at most 3 %; at least 0.7 %, at most 1.8 %, at least 0 | 2.96 % (ff); 0.90 % (ss), 1.38 % (ff), 0.60 % (ff) | | schematic |
| discharge_1v0 release margin and set, 10 mismatch samples a corner | at least 0; at most 2 % | 0.35 % (tt); 1.97 % (ff) | | core extracted |
| on_events_under, on_events_over, ON events | 0 us; at most 18.75 us | 0 us, 4.9 us | ss | core extracted |
| the same, 10 mismatch samples a corner | 0 us; at most 18.75 us | 0 us, 12.3 us | ss | core extracted |

signoff/passives.toml holds the same limits where fast MOS meets slow passives (ff, wcs, 3.3 V,
vka 1.26 V) and the reverse (ss, bcs, 1.8 V, vka 1.14 V), both at 70 C, in the same run:

| Row | Limit | fast_mos_slow_passives | slow_mos_fast_passives | Netlist |
|---|---|---|---|---|
| trim_code_inside, trim_residual | codes 1 to 14; at most 0.8 % | code 13, 0.19 % | code 3, 0.33 % | core extracted |
| vout_1v0 after trim, 0 and 500 uA, vin 1.8 and 3.3 V, 0 and 70 C | 0.96 to 1.04 V | 0.981 to 1.005 V | 0.992 to 1.011 V | core extracted |
| vout_0v5 after trim, 0 and 50 uA, the same | 0.485 to 0.515 V | 0.490 to 0.503 V | 0.495 to 0.505 V | core extracted |
| reference_startup | 0.4 to 0.6 V | 0.452 to 0.468 V | 0.446 to 0.555 V | ref extracted, alone |
| wake_up, wake_rails, function | at most 200 us, 3 %, 3 % | 158.8 us, 1.10 %, 1.99 % | 137.8 us, 2.10 %, 1.92 % | core extracted |

Every row that is still missed stands in signoff/pending with its figures and the reason, with
the items of the specification not built yet. The thinnest margins are
discharge_1v0_set_mismatch at ff (1.97 % against 2 %), trim_residual_mismatch at tt (0.79 %
against 0.8 %, a sample that sits half a step from two codes), pg_window_high_mismatch at ff
(2.96 % against 3 %) and wake_up_full_load at ss (194.0 us against 200). Outside CI, the
crossings (doc/crossings.md) are recorded with their misses: ss at 3.3 V and 0 C gives no
operating point for the whole wake, and the 0.5 V rail's wake peak reaches +3.3 % at tt, 1.8 V,
70 C and +5.5 % at slow_mos_fast_passives (pending wake_peak_0v5). The mismatch run of the wake
(doc/mismatch-wake.md) predates the thick-oxide reference.

CI time. The clean-clone `.ci/run` of a872595 (empty HOME, 8 cores) took 49 min 32 s and 307 CPU
minutes (18340 s user and 74 s system), with core and passives SIGNOFF PASS and witra SIGNOFF
OPEN, only ref_tc open. The machine ran slower than for the run of 15acbee earlier the same day:
window_0v5 and discharge_1v0, whose cells did not change, took 32 % longer. Scaled by that, the
run is about 232 CPU minutes against 201 for f4afcb1, so a 2-core machine would need about
116 minutes, just under the limit of 120. The CPU time misses the aim of 180 minutes.
doc/notes/ci-time.md has where the time goes.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vin | supply | 1.8 to 3.3 V | input rail |
| vka | supply | 1.14 to 1.26 V | keep-alive rail for the reference, comparators and sequencer |
| vss | ground | | |
| vout_1v0 | output | vin | 1.0 V, 0 to 500 uA, 100 nF with 50 mohm ESR off-macro |
| vout_0v5 | output | vin | 0.5 V, 0 to 50 uA, 10 nF off-macro |
| en | input | vka | wake when high, orderly power-down when low |
| clk | input | vka | 1.28 MHz clock |
| rst_n | input | vka | asynchronous reset, active low |
| trim[3:0] | input | vka | static reference trim, 1.58 % a code; the typical part sits between codes 7 and 8 |
| power_good | output | vka | both rails inside their power-good window after the settling count, and vin above the lockout; in ON, a rail above its window for less than 18.75 us is filtered |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block: leaves ref, ota, pass_1v0, pass_0v5, div, pgcmp, ovcmp, pgwin, uvlo, lvlshift, discharge, softstart; parents ldo_1v0, ldo_0v5, witra_core, witra; the sequencer's co-simulation wrapper |
| rtl/ | witra_seq.sv and its one-vector shell for Verilator |
| benches/ | the ngspice testbenches that signoff runs, the shared fixtures (fixture.inc for operating-point benches with its generated operating-point guess op_guess.inc, macro.inc for whole-macro transients) and the trim search; benches/blocks/ holds the block benches used while designing |
| layout/ | core.py, the klayout.db script that draws ref, ota and div on the kit's PCells |
| scripts/ | benchrun.py, the command benches (trim search, then a whole-macro transient, or for iq the core's settled operating point and the sequencer's cells); model.py, the model bench; op_guess.py, which writes benches/op_guess.inc; reduce_extraction.py and netlists.py, the reduced extraction of the drawn cells and the choice of netlist for each cell; the plot generators and device_area.py |
| signoff/ | witra.toml, the locked limits it includes, core.toml for the drawn cells, passives.toml for the two passives crossings, and the pending list |
| tests/ | unit tests of the project's own measurement code, the sequencer testbench, planted faults, test cases |
| doc/ | datasheet, layout notes, design review table and the notes on each design failure |

## Running

The tools come with the machine: ngspice 45 with the kit's OSDI models, Verilator, Icarus
Verilog, Yosys, KLayout and signoff. The kit is found through PDK_ROOT (default /opt/pdk).

| Command | What it does |
|---|---|
| `make test` | unit tests, sequencer build and testbench, then `signoff run` on every configuration in signoff/ |
| `make sim CORNER=ss TEMP=0` | the whole macro through enable, wake-up, load steps and power-down, with the sequencer co-simulated through Verilator |
| `make ac RAIL=1v0` | breaks that rail's loop at the OTA input and prints gain, crossover, gate pole and phase margin |
| `make seq` | the sequencer testbench in Icarus Verilog, then the stock OpenROAD flow |
| `make seq-flow` | the stock OpenROAD flow on the sequencer alone, with its routing and slack figures |
| `make layout` | draws the core's cells (ref, ota, div) from layout/core.py on the kit's PCells into build/layout/ |
| `make drc` | the kit's KLayout DRC deck on each drawn cell, on one thread, density aside |
| `make lvs` | Magic's extraction and netgen's match of each drawn cell through signoff/core.toml |
| `make pex` | the drawn cells' wiring capacitance through signoff/core.toml; `make extract` writes the extractions, and the reduced copies that the witra benches simulate (fingers and segments joined, couplings under 1 fF between signal nets decoupled to vss), to build/extracted/ |
| `make op-guess` | remakes benches/op_guess.inc, the operating-point guess that every fixture deck starts Newton from, after a netlist change |

Block benches outside signoff run with `scripts/sim.sh CORNER DECK RUNDIR NETLIST...` (with
`MISMATCH=1 SEED=N` for one mismatch sample), and
`make crossings` runs the block benches at five crossings of the ranges and the whole-macro
cycle at every process corner with both ends of vin and of temperature (doc/crossings.md).
`make model-check CORNER=ss` compares the real-number model (model/witra_model.sv) with the
transistors at one corner (tt, ss or ff, tt by default), `make sweep-temp` runs the model alone
from 0 to 70 C, and `make plots` remakes the datasheet's plots in about 7 minutes
(scripts/plot_trim.py and scripts/plot_datasheet.py, two simulations at a time, on each cell's
extraction where signoff/core.toml lists it), and installs matplotlib from PyPI first where it
is missing. The datasheet is doc/datasheet.md, the design review doc/design_review.rst, and
each design failure met so far has a note in doc/notes/.

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners
and holds every figure to the specification's limits. Only a last line of SIGNOFF PASS is signed
off. Until everything is built the run ends in SIGNOFF OPEN, and signoff/pending lists every row,
cell and fault that is still open, with its best figure and the reason.
