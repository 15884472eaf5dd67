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

.PHONY: all test unit sim ac seq seq-models lock layout drc lvs pex model-check sweep-temp crossings clean

all: seq-models

# TESTS
test: unit seq-models
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

unit:
	python3 -m unittest discover -s tests -v

seq-models: seq-cosim seq-cells

seq: seq-bench

# DESIGN RUNS
sim: seq-models
	signoff sim signoff/witra.toml cycle --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

ac:
	signoff sim signoff/witra.toml ac_$(RAIL) --corner $(CORNER)

lock:
	signoff lock

# NOT BUILT YET
layout drc lvs pex model-check sweep-temp crossings:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build
