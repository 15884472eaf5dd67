PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CORNER ?= tt
TEMP ?=
RAIL ?= 1v0
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/seq.mk
include mk/model.mk

.PHONY: all test unit sim ac seq seq-models lock op-guess layout extract drc lvs pex crossings mismatch-wake plots clean

all: seq-models

# TESTS
test: unit seq-models layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

unit: extract
	python3 -m unittest discover -s tests -v

seq-models: seq-cosim seq-cells

seq: seq-all

# DESIGN RUNS
sim: seq-models
	signoff sim signoff/witra.toml cycle --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

ac:
	signoff sim signoff/witra.toml ac_$(RAIL) --corner $(CORNER)

lock:
	signoff lock

# OPERATING-POINT GUESS
# benches/op_guess.inc is generated; remake it after a netlist change (a unit test checks that
# it names the netlist's nodes).
op-guess: extract
	python3 scripts/op_guess.py

# DATASHEET PLOTS
# Generated PNGs are committed; this target remakes them. Every cell listed in signoff/core.toml
# is simulated from its extraction, every other one from its schematic.
plots: extract seq-models
	@python3 -c "import matplotlib" 2>/dev/null || { \
		echo "make plots: matplotlib is missing, installing it from PyPI"; \
		python3 -m pip install --quiet matplotlib; }
	@python3 -c "import matplotlib; print('make plots: matplotlib', matplotlib.__version__)"
	python3 scripts/plot_trim.py
	python3 scripts/plot_datasheet.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r scripts/plot_layout.py -rd cells="$(LAYOUT_CELLS)"

# CROSSINGS
# Block benches at the crossings of the ranges, outside CI; each run prints its figures.
# The whole-macro cycle runs at every process corner, both ends of vin and both ends of
# temperature, four at a time.
CROSSINGS := slow_cold fast_hot_low fast_mos_slow_passives slow_mos_fast_passives shifter_worst
MACRO_CROSSINGS := $(foreach process,tt ss ff,$(foreach vin,1v8 3v3,$(foreach temp,0c 70c,wake_$(process)_$(vin)_$(temp))))
crossings: seq-models extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for bench in ac_1v0 ac_0v5 startup pgcmp lvlshift; do \
			signoff sim crossings/witra.toml $$bench --corner $$corner -j 1 \
				--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.txt 2>&1 & \
		done; wait; \
	done
	@echo $(MACRO_CROSSINGS) | tr ' ' '\n' | xargs -P 4 -I CORNER sh -c \
		'signoff sim crossings/witra.toml cycle --corner CORNER --samples 0 -j 1 \
			--out build/crossings/cycle.CORNER > build/crossings/cycle.CORNER.txt 2>&1'
	@cat build/crossings/*.txt

# MISMATCH RUN OF THE WAKE
# Ten fixed-seed samples of the cycle at each locked corner, outside CI (about 30 runs of the
# whole macro), beside the nominal run of each corner.
mismatch-wake: seq-models extract
	@mkdir -p build/mismatch-wake
	signoff sim crossings/witra.toml cycle --corner tt,ss,ff --samples 10 -j 4 \
		--out build/mismatch-wake/cycle > build/mismatch-wake/cycle.txt 2>&1; \
		status=$$?; cat build/mismatch-wake/cycle.txt; exit $$status

# LAYOUT
# Density is left to the finished macro, as in signoff's own DRC of a cell.
LAYOUT_CELLS := div ota ref
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRC_RUNNER := $(KLAYOUT_TECH)/tech/drc/run_drc.py

layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/core.py -rd out=build/layout -rd cells="$(LAYOUT_CELLS)"

drc: layout
	@mkdir -p build/drc
	@for cell in $(LAYOUT_CELLS); do \
		python3 $(DRC_RUNNER) --path=build/layout/$$cell.gds --topcell=$$cell --mp=1 --no_density \
			--run_dir=build/drc/$$cell > build/drc/$$cell.log 2>&1; status=$$?; \
		errors=$$(cat build/drc/$$cell/*.lyrdb 2>/dev/null | grep -c "<item>"); \
		echo "$$cell: $$errors DRC errors (build/drc/$$cell.log)"; \
		[ $$status -eq 0 ] && [ -n "$$(ls build/drc/$$cell/*.lyrdb 2>/dev/null)" ] || { \
			grep -h "Violated rules" build/drc/$$cell.log; echo "make drc: $$cell failed"; exit 1; }; \
	done

# The extractions feed every witra bench, op_guess.py and the plots, reduced for the
# whole-macro transients (scripts/reduce_extraction.py); signoff/core.toml judges Magic's own.
extract: layout
	signoff extract signoff/core.toml $(LAYOUT_CELLS)
	@for cell in $(LAYOUT_CELLS); do \
		python3 scripts/reduce_extraction.py build/extracted/$$cell.spice build/extracted/$$cell.reduced.spice || exit 1; \
	done

lvs: extract
	signoff run signoff/core.toml --only lvs

pex: extract
	signoff run signoff/core.toml --only pex -v

clean:
	rm -rf build
