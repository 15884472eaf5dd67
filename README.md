# witra

witra is a hard macro for the always-on domain of an IHP SG13G2 power-management chip. One
sub-threshold MOS reference on the 1.2 V keep-alive rail (vka) feeds two series LDOs on the
input rail (vin, 1.8 to 3.3 V): 1.0 V at up to 500 uA for a switched logic domain, and 0.5 V at
up to 50 uA for analog loads. A small sequencer on vka, written in SystemVerilog, wakes the
reference and the rails in order and reports power_good.

Both rails share the one nanopower reference. The 1.0 V rail is trimmed to 1.000 V within half
a 2.4 % step, and the 0.5 V rail follows the same vref with unity feedback, so one 4-bit code
sets both. Each OTA takes vref through its own RC filter and keeps its bias running whenever the
reference is on, so enabling one rail does not move the other. Each loop's lag resistor is
shunted by a PMOS channel whose conductance follows a copy of the load current, so the lag
network settles in tens of microseconds at full load and keeps a low zero at light load.

power_good is truthful in either order of the supplies and the enable: each rail's power-good
is a window (above 95 % and below 102.5 % of its target, against taps of the reference string),
and an undervoltage lockout on vin (about 1.70 V rising) holds the sequencer in its REF state,
or takes the rails down through its DROP state, while the input rail is too low. The 0.5 V
rail's light-load wake overshoots past its window, so a comparator on a tap of its bleed turns on
a 9 uA discharge above about +1.2 % of vref and releases it near +0.75 %.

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
commit f5d5445 in a clean clone with an empty HOME (CI). ref, ota and div are simulated from
their extracted layout (reduced as doc/notes/extracted-coupling.md describes) in every bench,
and every other cell from its schematic with junction areas and estimated wire loads. signoff
labels a row "on the schematic" while any cell of its bench is still a schematic; the rows on
the drawn cells alone (signoff/core.toml, SIGNOFF PASS in the same run) are in doc/layout.md.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt, settled error of either rail | at most 3 % | 2.33 % | tt |
| function, settled error of either rail | at most 3 % | 2.49 % | ff |
| vout_1v0 after trim, 0 and 500 uA, over vin, vka and 0 to 70 C | 0.96 to 1.04 V | 0.997 to 1.014 V | tt |
| vout_1v0 after trim, 10 mismatch samples | 0.96 to 1.04 V | 0.989 to 1.012 V | tt |
| line_regulation, extracted core | at most 10 mV/V | 0.18 mV/V | ss |
| load_step_dip, 10 to 500 uA in 100 ns | at most 40 mV | 24.2 mV | ff |
| phase_margin_1v0, zero and full load, extracted core | at least 55 deg | 65.2 deg | ff |
| phase_margin_0v5, zero and full load | at least 55 deg | 72.4 deg | ff |
| reference_startup, vref when ready rises (ref alone, extracted) | 0.4 to 0.6 V | 0.460 to 0.599 V, 1.3 mV under the limit at ff | ff |
| wake_up, en to power_good | at most 200 us | 155.7 us | ss |
| wake_rails, error at power_good | at most 3 % | 2.68 % | tt |
| quiescent_current, 2.0 V, 27 C | at most 20 uA | 15.77 uA, sequencer cells included | tt |
| power_down_current, 3.3 V, 27 C | at most 0.2 uA | 1.18 nA (12.7 pA at tt) | ff process |
| model_wake_up, model against transistors | at most 10 % | 1.90 % (0.84 to 1.90 %) | tt |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0, 0 | Icarus |
| flow_violations, setup and hold slack (5 % derate) | 0, at least 0, at least 0 | 0, 623.3 ns, 0.126 ns | sequencer layout, slow and fast corners |
| wake_inrush (stretch) | at most 5 mA | 4.76 mA | ff |
| psrr at 100 kHz (stretch) | at least 40 dB | 47.9 dB | ss, full load |
| vout_untrimmed, 3 sigma (stretch) | 0.9 to 1.1 V | 1.094 V at +3 sigma | tt |

The project's own rows add cases from the design reviews:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| vout_0v5_mismatch, 0.5 V rail after trim with mismatch | 0.485 to 0.515 V | 0.494 to 0.507 V | tt |
| vout_0v5_power_down, leakage-settled 0.5 V rail | at most 50 mV | 0.06 mV | ff |
| pg_after_ref_off, comparators low after ref_en falls | at most 1 cycle | 0.001 cycles | tt |
| trim_code_inside, with mismatch | codes 1 to 14 | codes 5 to 10 | ss, ff |
| settle_1v0_step, settle_1v0_release, 100 us after each edge | at most 1 % | 0.66 %, 0.43 % | ss |
| settle_0v5_step, settle_0v5_release | at most 1 % | 0.50 %, 0.54 % | ss |
| vref_kick, rail_kick, either rail enabled or disabled | at most 1 % | 0.24 %, 0.03 % | ff, tt |
| model_wake_predicted, the model's own wake-up | at most 200 us | 154.2 us | ss |
| wake_up_full_load | at most 200 us | 148.7 us | ss |
| wake_rails_full_load | at most 3 % | 1.77 % | ff |
| vin_late_pg, rails at power_good with vin arriving after en | at most 3 % | 2.43 % | ff |
| vin_late_range_1v0, vin_late_range_0v5 | at most 4 % and 3 % | 2.84 %, 3.42 to 4.48 %, missed at every corner (pending) | tt, ss |
| repower_pg, rails at power_good after en low for 3 us | at most 3 % | 1.85 % | ff |
| repower_range_1v0, repower_range_0v5 | at most 4 % and 3 % | 1.91 %, 1.63 % | ff |

Every row that is still missed stands in signoff/pending with its figures and the reason. The
thinnest margins are reference_startup at ff, where the extracted reference overshoots about
2 % when ready rises (doc/layout.md), and wake_rails at tt, where the trim sits at +1.2 % and
the 0.5 V rail is released by its discharge near +0.75 % of vref.

CI time. The clean-clone `.ci/run` of f5d5445 took 3234 s (54 minutes) on 8 cores, against the
specification's aim of 30 minutes and its limit of 120; `make sweep-temp` and `make plots` ran
beside it for about its first half. signoff/core.toml gave SIGNOFF PASS in under 2 minutes, and
the witra spec check took 2589 s with every row met but vin_late_range_0v5 (pending). That run
ended in SIGNOFF FAIL on one fault: ref_startup_cut cut the injector from the schematic only,
and with ref now drawn the extraction no longer matched it, so the row gave no value instead of
a failing one. The patch now cuts it from the layout too and its build extracts the cell again,
and startup.sp adds a 1e15 ohm shunt so that the dead reference's vka ramp at ss runs to its end.
On a patched checkout (`signoff sim signoff/witra.toml startup` at each corner) the row then
failed with 6.8e-05, 1.4e-05 and 3.0e-04 V at tt, ss and ff; the whole faults check and a second
clean-clone run were not made. doc/notes/ci-time.md has what the drawn core cost.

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
| trim[3:0] | input | vka | static reference trim, 2.4 % a code; the typical part sits between codes 7 and 8 |
| power_good | output | vka | both rails inside their power-good window after the settling count, and vin above the lockout |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block: leaves ref, ota, pass_1v0, pass_0v5, div, pgcmp, ovcmp, pgwin, uvlo, lvlshift, discharge; parents ldo_1v0, ldo_0v5, witra_core, witra; the sequencer's co-simulation wrapper |
| rtl/ | witra_seq.sv and its one-vector shell for Verilator |
| benches/ | the ngspice testbenches that signoff runs, the shared fixtures (fixture.inc for operating-point benches with its generated operating-point guess op_guess.inc, macro.inc for whole-macro transients) and the trim search; benches/blocks/ holds the block benches used while designing |
| layout/ | core.py, the klayout.db script that draws ref, ota and div on the kit's PCells |
| scripts/ | benchrun.py, the command benches (trim search, then a whole-macro transient, or for iq the core's settled operating point and the sequencer's cells); model.py, the model bench; op_guess.py, which writes benches/op_guess.inc; reduce_extraction.py and netlists.py, the reduced extraction of the drawn cells and the choice of netlist for each cell; the plot generators and device_area.py |
| signoff/ | witra.toml, the locked limits it includes, core.toml for the drawn cells, and the pending list |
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
| `make pex` | the drawn cells' wiring capacitance through signoff/core.toml; `make extract` writes the extractions, and the reduced copies that the witra benches simulate (fingers and segments joined, coupling decoupled to vss), to build/extracted/ |
| `make op-guess` | remakes benches/op_guess.inc, the operating-point guess that every fixture deck starts Newton from, after a netlist change |

Block benches outside signoff run with `scripts/sim.sh CORNER DECK RUNDIR NETLIST...`, and
`make crossings` runs the block benches at the crossings of the ranges (doc/crossings.md).
`make model-check CORNER=ss` compares the real-number model (model/witra_model.sv) with the
transistors at one corner (tt, ss or ff, tt by default), `make sweep-temp` runs the model alone
from 0 to 70 C, and `make plots` remakes the datasheet's plots in about 5 minutes
(scripts/plot_trim.py and scripts/plot_datasheet.py, two simulations at a time, on each cell's
extraction where signoff/core.toml lists it), and installs matplotlib from PyPI first where it
is missing. The datasheet is doc/datasheet.md, the design review doc/design_review.rst, and
each design failure met so far has a note in doc/notes/.

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners
and holds every figure to the specification's limits. Only a last line of SIGNOFF PASS is signed
off. Until everything is built the run ends in SIGNOFF OPEN, and signoff/pending lists every row,
cell and fault that is still open, with its best figure and the reason.
