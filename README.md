# witra

witra is a hard macro for the always-on domain of an IHP SG13G2 power-management chip. One
sub-threshold MOS reference on the 1.2 V keep-alive rail (vka) feeds two series LDOs on the
input rail (vin, 1.8 to 3.3 V): 1.0 V at up to 500 uA for a switched logic domain, and 0.5 V at
up to 50 uA for analog loads. A small sequencer on vka, written in SystemVerilog, wakes the
reference and the rails in order and reports power_good.

Both rails share the one nanopower reference. The 1.0 V rail is trimmed to 1.000 V, and the
0.5 V rail follows the same vref with unity feedback, so one 4-bit code sets both.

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

RESULTS_TABLE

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
| trim[3:0] | input | vka | static reference trim, code 8 is nominal |
| power_good | output | vka | both rails within 3 % after the settling count |

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block: leaves ref, ota, pass_1v0, pass_0v5, div, pgcmp, lvlshift; parents ldo_1v0, ldo_0v5, witra_core, witra; the sequencer's co-simulation wrapper |
| rtl/ | witra_seq.sv and its one-vector shell for Verilator |
| benches/ | the ngspice testbenches that signoff runs, the shared fixture and trim search; benches/blocks/ holds the block benches used while designing |
| scripts/ | benchrun.py, the command benches (trim search, then a whole-macro transient) |
| signoff/ | witra.toml, the locked limits it includes, and the pending list |
| tests/ | unit tests of the project's own measurement code, the sequencer testbench, planted faults, test cases |
| doc/ | design review table and the notes on each design failure |

## Running

The tools come with the machine: ngspice 45 with the kit's OSDI models, Verilator, Icarus
Verilog, Yosys and signoff. The kit is found through PDK_ROOT (default /opt/pdk).

| Command | What it does |
|---|---|
| `make test` | unit tests, sequencer build and testbench, then `signoff run` on every configuration in signoff/ |
| `make sim CORNER=ss TEMP=0` | the whole macro through enable, wake-up, load steps and power-down, with the sequencer co-simulated through Verilator |
| `make ac RAIL=1v0` | breaks that rail's loop at the OTA input and prints gain, crossover, gate pole and phase margin |
| `make seq` | the sequencer testbench in Icarus Verilog |

`signoff` is a tool the project needs: it runs the benches at the typical, slow and fast corners
and holds every figure to the specification's limits. Only a last line of SIGNOFF PASS is signed
off. Until everything is built the run ends in SIGNOFF OPEN, and signoff/pending lists every row,
cell and fault that is still open, with its best figure and the reason.
