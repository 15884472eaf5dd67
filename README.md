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
a 9 uA discharge above about +1.4 % of vref and releases it near +1.1 %.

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
0 C, ff 3.3 V 70 C, with the keep-alive rail at 1.2, 1.14 and 1.26 V). Every figure comes from
the schematic (junction areas and estimated wire loads), from the `.ci/run` of commit 4fd1cae
in a clean clone with an empty HOME (CI), which gave every figure exactly as the run of 232258b
before the divider was drawn. The divider's own rows on its extracted layout are in
doc/layout.md; no row of this table uses a drawn cell yet. A fresh-clone `.ci/run` of f0557b6
(which only tidies scripts/op_guess.py) gave every figure exactly again.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_tt, settled error of either rail | at most 3 % | 2.43 % (CI) | tt |
| function, settled error of either rail | at most 3 % | 2.52 % (CI) | ss |
| vout_1v0 after trim, 0 and 500 uA, over vin, vka and 0 to 70 C | 0.96 to 1.04 V | 0.984 to 1.014 V (CI) | ff, tt |
| vout_1v0 after trim, 10 mismatch samples | 0.96 to 1.04 V | 0.989 to 1.012 V (CI) | tt |
| line_regulation | at most 10 mV/V | 0.18 mV/V (CI) | ss |
| load_step_dip, 10 to 500 uA in 100 ns | at most 40 mV | 24.5 mV (CI) | ff |
| phase_margin_1v0, zero and full load | at least 55 deg | 64.9 deg (CI) | ff |
| phase_margin_0v5, zero and full load | at least 55 deg | 72.8 deg (CI) | ff |
| reference_startup, vref when ready rises | 0.4 to 0.6 V | 0.458 to 0.546 V (CI) | tt, ss |
| wake_up, en to power_good | at most 200 us | 177.6 us (CI) | ss |
| wake_rails, error at power_good | at most 3 % | 2.61 % (CI) | ss |
| quiescent_current, 2.0 V, 27 C | at most 20 uA | 15.31 uA (CI), settled from the operating point, sequencer cells included | tt |
| power_down_current, 3.3 V, 27 C | at most 0.2 uA | 49.8 pA (CI) | tt |
| model_wake_up, model against transistors | at most 10 % | 1.50 % at ss (`signoff sim`, not yet in CI); 0.61 % at tt, 0.84 % at ff | ss |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown | 0, 0 (CI) | Icarus |
| flow_violations, setup and hold slack (5 % derate) | 0, at least 0, at least 0 | 0, 623.3 ns, 0.126 ns (CI) | sequencer layout, slow and fast corners |
| wake_inrush (stretch) | at most 5 mA | 4.70 mA (CI) | ff |
| psrr at 100 kHz (stretch) | at least 40 dB | 48.5 dB (CI) | ss, full load |
| vout_untrimmed, 3 sigma (stretch) | 0.9 to 1.1 V | 1.104 V at +3 sigma, missed (CI) | tt |

The project's own rows add cases from the design reviews:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| vout_0v5_mismatch, 0.5 V rail after trim with mismatch | 0.485 to 0.515 V | 0.492 to 0.506 V (CI) | tt |
| vout_0v5_power_down, leakage-settled 0.5 V rail | at most 50 mV | 0.06 mV (CI) | ff |
| pg_after_ref_off, comparators low after ref_en falls | at most 1 cycle | 0.001 cycles (CI) | ss |
| trim_code_inside, with mismatch | codes 1 to 14 | codes 5 to 9 (CI) | ss, tt samples |
| settle_1v0_step, settle_1v0_release, 100 us after each edge | at most 1 % | 0.66 %, 0.44 % (CI) | ss, tt |
| settle_0v5_step, settle_0v5_release | at most 1 % | 0.50 %, 0.68 % (CI) | ss |
| vref_kick, rail_kick, either rail enabled or disabled | at most 1 % | 0.41 %, 0.03 % (CI) | ff, tt |
| model_wake_predicted, the model's own wake-up | at most 200 us | 154.2 us (`signoff sim model`, not yet in CI) | ss |
| wake_up_full_load | at most 200 us | 144.0 us (CI) | ss |
| wake_rails_full_load | at most 3 % | 2.94 % (CI) | tt |
| vin_late_pg, rails at power_good with vin arriving after en | at most 3 % | 2.39 % (CI); 0.65 % at tt | ss |
| vin_late_range_1v0, vin_late_range_0v5 | at most 4 % and 3 % | 2.78 %, 4.80 % at ss, missed (CI, pending) | ss |
| repower_pg, rails at power_good after en low for 3 us | at most 3 % | 1.30 % (CI) | tt |
| repower_range_1v0, repower_range_0v5 | at most 4 % and 3 % | 1.11 %, 1.68 % (CI) | tt, ss |

Every row that is still missed stands in signoff/pending with its figures and the reason.

CI time. The clean-clone `.ci/run` of 4fd1cae took 1980 s (33 minutes) on 8 cores with the
machine otherwise idle, against the specification's aim of 30 minutes and its limit of 120. The
drawn divider's configuration (signoff/core.toml) took under a minute, the witra benches 1713 s
and its three faults 228 s after them. The longest runs are the whole-macro cycle and vin_late
(about 6 minutes each at ss); the longest fault is the model-moving one, which reruns
model_predict at each corner. The fresh-clone run of f0557b6 took 1759 s (29 minutes), with
the witra benches at 1530 s and the faults at 185 s. The run of 9d4f9eb had taken 5536 s;
doc/notes/ci-time.md has what changed.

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
| netlist/ | one hand-written SPICE subcircuit per block: leaves ref, ota, pass_1v0, pass_0v5, div, pgcmp, ovcmp, pgwin, uvlo, lvlshift; parents ldo_1v0, ldo_0v5, witra_core, witra; the sequencer's co-simulation wrapper |
| rtl/ | witra_seq.sv and its one-vector shell for Verilator |
| benches/ | the ngspice testbenches that signoff runs, the shared fixtures (fixture.inc for operating-point benches with its generated operating-point guess op_guess.inc, macro.inc for whole-macro transients) and the trim search; benches/blocks/ holds the block benches used while designing |
| scripts/ | benchrun.py, the command benches (trim search, then a whole-macro transient, or for iq the core's settled operating point and the sequencer's cells); op_guess.py, which writes benches/op_guess.inc |
| signoff/ | witra.toml, the locked limits it includes, and the pending list |
| tests/ | unit tests of the project's own measurement code, the sequencer testbench, planted faults, test cases |
| doc/ | design review table and the notes on each design failure |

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
