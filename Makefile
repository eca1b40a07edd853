# tyrslopecolumn build and checks
SHELL := bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl unit test signoff convert hold reset-edge crossings dark-row steady-light mismatch ramp-crossing code-step code-step-dark-mid clean FORCE

all: rtl

rtl: build/rtl/column_counter_cosim.vvp

build/rtl/column_counter_cosim.vvp: rtl/column_counter.sv rtl/column_counter_cosim.sv tyrslope/logic.py
	$(PYTHON) -m tyrslope.logic cosim build/rtl

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

# Each configuration in signoff/, whole; only SIGNOFF PASS is signed off.
# The configurations run side by side, since the core's own run fits in the column run's tail, and each
# one's output is printed in turn once all have ended.
signoff: rtl gds
	@mkdir -p build
	@for config in $(RUNS); do \
	  name=$$(basename $$config .toml); rm -f build/$$name.signoff.status; \
	  ( $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; wait; \
	status=0; for config in $(RUNS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; cat build/$$name.signoff.log; \
	  test "$$(cat build/$$name.signoff.status 2>/dev/null)" = 0 || { echo "== $$config: exit status $$(cat build/$$name.signoff.status 2>/dev/null || echo missing)"; status=1; }; \
	done; exit $$status

test: unit signoff

# One whole conversion at the typical corner with the counter in the loop, at a photocurrent in nA
EXPOSURE_NA ?= 1.27
convert: rtl gds
	$(SIGNOFF) sim records/column_records.toml row --corner typical --at exposure_na=$(EXPOSURE_NA) --out build/convert

# Records too long for CI, written to records/ with the command that made them
hold: gds
	@mkdir -p records
	@echo "$$ $(SIGNOFF) sim records/column_records.toml hold --corner fast_hot" > records/hold_fast_hot.txt
	$(SIGNOFF) sim records/column_records.toml hold --corner fast_hot | tee -a records/hold_fast_hot.txt

# A dark conversion with a 1 ns rst_n edge, faster than the row driver's rule
reset-edge: rtl gds
	@mkdir -p records
	@echo "$$ $(SIGNOFF) sim records/column_records.toml conversion_dark_fast_reset --corner fast_hot" > records/reset_edge_fast_hot.txt
	$(SIGNOFF) sim records/column_records.toml conversion_dark_fast_reset --corner fast_hot --out build/reset_edge >> records/reset_edge_fast_hot.txt 2>&1 \
	  || echo "exit status $$?" >> records/reset_edge_fast_hot.txt

# Each block's shortest bench at the supply, temperature and passive crossings, failures recorded too
CROSSINGS := slow_cold_high fast_hot_low slow_hot_low fast_cold_high fast_passives_slow slow_passives_fast
CROSSING_BENCHES := swing comparator_delay kickback
crossings: rtl gds
	@mkdir -p records
	@: > records/crossings.txt
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$ $(SIGNOFF) sim records/crossings.toml $$bench --corner $$corner" >> records/crossings.txt; \
	  $(SIGNOFF) sim records/crossings.toml $$bench --corner $$corner --out build/crossings >> records/crossings.txt 2>&1 \
	    || echo "exit status $$?" >> records/crossings.txt; \
	done; done

# The ramp generator's row at the fast, hot, 1.08 V crossing, for its INL and output headroom
ramp-crossing:
	@mkdir -p records
	@echo "$$ $(SIGNOFF) sim records/crossings.toml ramp --corner fast_hot_low" > records/ramp_fast_hot_low.txt
	$(SIGNOFF) sim records/crossings.toml ramp --corner fast_hot_low --out build/ramp_crossing >> records/ramp_fast_hot_low.txt 2>&1 \
	  || echo "exit status $$?" >> records/ramp_fast_hot_low.txt

# A dark row run to the end of the signal window at the ff, 1.32 V, 0 C crossing (clamp NMOS rating)
dark-row: rtl gds
	@mkdir -p records
	@echo "$$ $(SIGNOFF) sim records/crossings.toml dark_row --corner fast_cold_high" > records/dark_row_fast_cold_high.txt
	$(SIGNOFF) sim records/crossings.toml dark_row --corner fast_cold_high --out build/dark_row >> records/dark_row_fast_cold_high.txt 2>&1 \
	  || echo "exit status $$?" >> records/dark_row_fast_cold_high.txt

# A pixel under steady light, so that its reset window ends with no decision, at the three corners
STEADY_CORNERS := typical slow_cold fast_hot
steady-light: rtl gds
	@mkdir -p records
	@for corner in $(STEADY_CORNERS); do \
	  echo "$$ $(SIGNOFF) sim records/column_records.toml steady_light --corner $$corner" > records/steady_light_$$corner.txt; \
	  $(SIGNOFF) sim records/column_records.toml steady_light --corner $$corner --out build/steady_$$corner >> records/steady_light_$$corner.txt 2>&1 \
	    || echo "exit status $$?" >> records/steady_light_$$corner.txt; \
	done

# 20-sample dark offset runs at the two extreme corners
MISMATCH_CORNERS := slow_cold fast_hot
mismatch: rtl gds
	@mkdir -p records
	@for corner in $(MISMATCH_CORNERS); do \
	  echo "$$ $(SIGNOFF) sim signoff/column.toml dark_offset --corner $$corner --samples 20" > records/dark_offset_$$corner.txt; \
	  $(SIGNOFF) sim signoff/column.toml dark_offset --corner $$corner --samples 20 --out build/mismatch_$$corner >> records/dark_offset_$$corner.txt 2>&1 \
	    || echo "exit status $$?" >> records/dark_offset_$$corner.txt; \
	done

# The code_step bench (worst input over one code step near full scale) at every crossing of vdda 1.08 and
# 1.32 V, vddh 3.0 and 3.6 V and 0 and 70 C, with the transistors and passives of each sign-off corner.
# Each crossing is a target of its own, named CORNER-VDDA-VDDH-TEMP, so make -j runs them side by side.
CODE_STEP_RECORDS := $(foreach corner,typical slow_cold fast_hot,$(foreach vdda,1.08 1.32,$(foreach vddh,3.0 3.6,\
  $(foreach temp,0 70,records/code_step/$(corner)-$(vdda)-$(vddh)-$(temp).txt))))

code-step: rtl gds
	$(MAKE) $(CODE_STEP_RECORDS)

# One search at one crossing, named by the target's stem: $(1) the records folder, $(2) the bench of
# records/crossings.toml, $(3) the fields of the stem (corner, vdda, vddh and temp among them).
define code_step_record
	@mkdir -p records/$(1)
	@IFS=- read $(3) <<< "$*"; out=build/$(1)/$*; \
	  command="$(SIGNOFF) sim records/crossings.toml $(2) --corner $$corner --at vdd=$$vdda --at vddh=$$vddh --at temp=$$temp"; \
	  echo "$$ $$command" > $@; \
	  $$command --out $$out >> $@ 2>&1 || echo "exit status $$?" >> $@; \
	  echo "The bench's own output:" >> $@; \
	  cat $$out/spec/$(2)/*/command.log >> $@ 2>/dev/null || echo "no output of the bench" >> $@
endef

records/code_step/%.txt: FORCE
	$(call code_step_record,code_step,code_step_full,corner vdda vddh temp)

# The same search at the step above the centre of code 0 and of code 128, at the three sign-off corners and
# at the tt, 1.32 V, 3.6 V, 70 C crossing; each target is named KIND-CORNER-VDDA-VDDH-TEMP.
CODE_STEP_DARK_MID := $(foreach kind,dark mid,$(foreach crossing,typical-1.32-3.6-70 typical-1.2-3.3-27 \
  slow_cold-1.08-3.0-0 fast_hot-1.32-3.6-70,records/code_step_dark_mid/$(kind)-$(crossing).txt))

code-step-dark-mid: rtl gds
	$(MAKE) $(CODE_STEP_DARK_MID)

records/code_step_dark_mid/%.txt: FORCE
	$(call code_step_record,code_step_dark_mid,code_step_$$kind,kind corner vdda vddh temp)

FORCE:

clean:
	rm -rf build

# Drawn comparator core: GDS from the KLayout script, and the small picture in doc/
PYTHON_EXE ?= python3

.PHONY: gds layout-png

gds: build/gds/comparator_core.gds

build/gds/comparator_core.gds: layout/comparator_core.py
	$(PYTHON_EXE) layout/comparator_core.py $@

layout-png: build/gds/comparator_core.gds
	$(PYTHON_EXE) layout/comparator_core.py --png doc/comparator_core_layout.png $<

# Datasheet: kick-back and delay sweeps, the noise terms by corner, and the plots in doc/
# Each record holds the command, what signoff printed, then the bench's own 'name = number' lines.
SWEEP_CORNERS := typical slow_cold fast_hot

.PHONY: kickback-sweep delay-sweep noise-record plots

define sweep_record
	@mkdir -p records
	@for corner in $(SWEEP_CORNERS); do \
	  record=records/$(4)_$$corner.txt; out=build/sweeps/$(4)_$$corner; \
	  echo "$$ $(SIGNOFF) sim $(1) $(2) --corner $$corner --out $$out" > $$record; \
	  $(SIGNOFF) sim $(1) $(2) --corner $$corner --out $$out >> $$record 2>&1 \
	    || echo "exit status $$?" >> $$record; \
	  grep -hE '^\w+ = \S+$$' $$out/spec/$(2)/$$corner/$(3) >> $$record \
	    || echo "no printed figures in $$out/spec/$(2)/$$corner/$(3)" >> $$record; \
	done
endef

kickback-sweep: gds
	$(call sweep_record,records/sweeps.toml,sweep_kickback,run.log,kickback_sweep)

delay-sweep: gds
	$(call sweep_record,records/sweeps.toml,sweep_delay,run.log,delay_sweep)

noise-record: gds
	$(call sweep_record,signoff/column.toml,noise,command.log,noise)

plots:
	$(PYTHON) -m tyrslope.plots records doc

# Row sequencer: one transistor row that it drives through d_cosim, and the logic flow by hand
.PHONY: sequenced-row logic-flow

sequenced-row: gds
	@mkdir -p records
	@echo "$$ $(SIGNOFF) sim records/logic_records.toml sequenced_row --corner typical" > records/sequenced_row_typical.txt
	$(SIGNOFF) sim records/logic_records.toml sequenced_row --corner typical --out build/sequenced_row >> records/sequenced_row_typical.txt 2>&1 \
	  || echo "exit status $$?" >> records/sequenced_row_typical.txt
	@echo "The bench's own output:" >> records/sequenced_row_typical.txt
	@cat build/sequenced_row/spec/sequenced_row/typical/command.log >> records/sequenced_row_typical.txt \
	  || echo "no output of the bench" >> records/sequenced_row_typical.txt

logic-flow:
	$(PYTHON) -m tyrslope.flow

# Column model records: the 256-code transfer and 16 columns on one ramp line, model fitted at each corner
MODEL_CORNERS := typical slow_cold fast_hot

.PHONY: transfer ramp-line

transfer: gds
	@mkdir -p records
	@for corner in $(MODEL_CORNERS); do \
	  record=records/model_transfer_$$corner.txt; \
	  echo "$$ $(SIGNOFF) sim records/model_records.toml model_transfer --corner $$corner" > $$record; \
	  if $(SIGNOFF) sim records/model_records.toml model_transfer --corner $$corner --out build/transfer_$$corner > build/transfer_$$corner.log 2>&1; then \
	    cat build/transfer_$$corner/spec/model_transfer/$$corner/transfer.txt >> $$record; \
	  else \
	    cat build/transfer_$$corner.log >> $$record; echo "exit status 1" >> $$record; \
	  fi; \
	done

ramp-line: gds
	@mkdir -p records
	@for corner in $(MODEL_CORNERS); do \
	  record=records/ramp_line_$$corner.txt; \
	  echo "$$ $(SIGNOFF) sim records/model_records.toml ramp_line --corner $$corner" > $$record; \
	  $(SIGNOFF) sim records/model_records.toml ramp_line --corner $$corner --out build/ramp_line_$$corner > build/ramp_line_$$corner.log 2>&1 \
	    || echo "exit status $$?" >> $$record; \
	  cat build/ramp_line_$$corner/spec/ramp_line/$$corner/command.log >> $$record 2>/dev/null \
	    || cat build/ramp_line_$$corner.log >> $$record; \
	done
