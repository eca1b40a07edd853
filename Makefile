# tyrslopecolumn build and checks
SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl unit test signoff convert hold clean

all: rtl

rtl: build/rtl/column_counter_cosim.vvp

build/rtl/column_counter_cosim.vvp: rtl/column_counter.sv rtl/column_counter_cosim.sv tyrslope/logic.py
	$(PYTHON) -m tyrslope.logic cosim build/rtl

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# Each configuration in signoff/, whole; only SIGNOFF PASS is signed off.
signoff: rtl
	@set -e; for config in $(RUNS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done

test: unit signoff

# One whole conversion at the typical corner, mid-scale, printing its code
convert: rtl
	$(SIGNOFF) sim signoff/column.toml conversion_mid --corner typical

# Records too long for CI, written to records/ with the command that made them
hold:
	@mkdir -p records
	@echo "$(SIGNOFF) sim records/column_records.toml hold --corner fast_hot" > records/hold_fast_hot.txt
	$(SIGNOFF) sim records/column_records.toml hold --corner fast_hot | tee -a records/hold_fast_hot.txt

clean:
	rm -rf build
