# ============================================================================
# Makefile  -  herpipe builds, tests and sign-off
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
RUN     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= ota
CORNER  ?= typical

.PHONY: all venv generated test signoff check sine sim clean crossings kickback loops-full ota-fixture compensation cosim flow

all: venv generated layout

# ============================================================================
# environment
# ============================================================================

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

# ============================================================================
# generated sources, rebuilt and compared with the committed copies
# ============================================================================

STAIRCASES := ramp mismatch

build/%_levels.inc: herpipe/stimuli.py herpipe/residue.py
	@mkdir -p build
	$(PYTHON) -m herpipe.stimuli $* > $@

build/clock.inc: herpipe/stimuli.py
	@mkdir -p build
	$(PYTHON) -m herpipe.stimuli clock > $@

generated: $(STAIRCASES:%=build/%_levels.inc) build/clock.inc
	@for name in $(STAIRCASES); do \
		diff -u benches/$${name}_levels.inc build/$${name}_levels.inc || exit 1; \
	done
	@diff -u benches/clock.inc build/clock.inc

# ============================================================================
# tests and sign-off
# ============================================================================

test: venv generated
	$(RUN) python3 -m pytest -q tests

# The configurations run side by side (the drawn blocks' short runs fill
# the cores that the lane's long sine leaves idle); each one's output is
# printed whole once all have ended, with its exit status.
signoff: venv
	@rm -rf build/signoff-logs; mkdir -p build/signoff-logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(RUN) signoff run $$config > build/signoff-logs/$$name.log 2>&1; \
		  echo $$? > build/signoff-logs/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff-logs/$$name.log; \
		code=$$(cat build/signoff-logs/$$name.status 2>/dev/null || echo missing); \
		echo "== exit status $$code"; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test rules signoff

# ============================================================================
# design runs
# ============================================================================

sine: venv generated
	@$(RUN) signoff sim signoff/herpipe.toml sine --corner typical > build/sine.log; \
	status=$$?; cat build/sine.log; \
	grep -o "sndr_db=[^,]*\|power_mw=[^,]*" build/sine.log; \
	exit $$status

sim: venv generated
	$(RUN) signoff sim signoff/herpipe.toml $(BENCH) --corner $(CORNER)

# one-time checks whose results doc/design_review.rst records
CROSSINGS       := fast_hot_low slow_cold_bcs fast_cold_wcs
CROSSING_BENCHES := ota loops_stage1 step comparator clockgen bias switches decision

crossings: venv generated layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		$(RUN) signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner \
			--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
		echo "== $$bench $$corner (exit $$?)"; head -1 build/crossings/$$bench.$$corner.log; \
	done; done

kickback: venv generated layout
	$(RUN) signoff sim signoff/herpipe.toml kickback --corner fast_cold --out build/kickback.fast_cold
	$(RUN) signoff sim signoff/herpipe.toml kickback --corner slow_cold --out build/kickback.slow_cold

loops-full: venv generated layout
	@status=0; for corner in fast_cold slow_cold; do \
		$(RUN) signoff sim signoff/herpipe.toml loops_full --corner $$corner \
			--out build/loops_full.$$corner || status=1; \
	done; exit $$status

ota-fixture: venv generated layout
	$(RUN) signoff sim signoff/herpipe.toml ota_fixture --corner slow_cold --out build/ota_fixture.slow_cold

compensation: venv generated
	@for corner in typical slow_hot slow_cold fast_cold; do \
		$(RUN) signoff sim signoff/herpipe.toml compensation --corner $$corner --schematic \
			--out build/compensation.$$corner | head -1; \
	done

clean:
	rm -rf build

# ============================================================================
# layout
# ============================================================================

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := caps1 switches1 cmfb1 ota1

.PHONY: layout rules snapshots

build/gds/caps1.gds: layout/caps1.py layout/kit.py
	$(KLAYOUT) -r layout/caps1.py

build/gds/switches1.gds: layout/switches1.py layout/kit.py
	$(KLAYOUT) -r layout/switches1.py

build/gds/cmfb1.gds: layout/cmfb1.py layout/kit.py
	$(KLAYOUT) -r layout/cmfb1.py

build/gds/ota1.gds: layout/ota1.py layout/kit.py
	$(KLAYOUT) -r layout/ota1.py

# ota1 and switches1 simulate from Magic's extraction with their parallel
# fingers merged (herpipe/merge.py); signoff compares that netlist with the
# schematic and with Magic's capacitance on every run
MERGED := ota1 switches1

build/merged/%.spice: build/gds/%.gds spice/%.sp layout/extract.toml herpipe/merge.py
	@mkdir -p build/merged
	signoff extract layout/extract.toml $*
	$(PYTHON) -m herpipe.merge build/extracted/$*.spice $@

layout: $(LAYOUTS:%=build/gds/%.gds) $(MERGED:%=build/merged/%.spice)

rules: venv layout
	$(RUN) python3 -m layout.rules build/gds/*.gds

snapshots: layout
	$(KLAYOUT) -r layout/snapshot.py

# ============================================================================
# ramp with the correction logic co-simulated (one-time check)
# ============================================================================

build/herpipe_correct.vvp: rtl/herpipe_correct.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

cosim: venv generated layout build/herpipe_correct.vvp
	$(RUN) signoff sim signoff/herpipe.toml ramp_cosim --corner fast_cold --out build/ramp_cosim.fast_cold

# ============================================================================
# correction logic through the stock ORFS flow
# ============================================================================

flow: venv
	$(RUN) python3 -m pytest -q tests/test_flowfigures.py
	$(RUN) bash flow/run.sh

# ============================================================================
# correction logic bench and its vectors
# ============================================================================

.PHONY: vectors logic

build/logic_vectors.txt: herpipe/model/vectors.py herpipe/model/correction.py \
                        herpipe/lanebits.py herpipe/residue.py
	@mkdir -p build
	$(PYTHON) -m herpipe.model.vectors > $@

vectors: build/logic_vectors.txt
	@diff -u tests/cases/logic_vectors.txt build/logic_vectors.txt

test: vectors

logic: vectors
	bash benches/logic.sh

# ============================================================================
# datasheet plots from a sign-off run and a loops_stage1 run
# ============================================================================

# RUN is taken by the PATH prefix above, so the two run folders have their own
# names; PLOTS_NAMES may name the two runs for the files' text chunks, as in
# PLOTS_NAMES='"the CI run of DATE" "a loops_stage1 run of DATE"'
PLOTS_RUN   ?= build/signoff/herpipe
PLOTS_LOOPS ?= build/loops_stage1.typical

.PHONY: plots

build/loops_stage1.typical: venv generated layout
	$(RUN) signoff sim signoff/herpipe.toml loops_stage1 --corner typical --out $@

plots: venv $(PLOTS_LOOPS)
	$(VENV)/bin/python doc/plots.py $(PLOTS_RUN) $(PLOTS_LOOPS) $(PLOTS_NAMES)

# ============================================================================
# power by block at typical (one-time check)
# ============================================================================

.PHONY: power

power: venv generated layout
	$(RUN) signoff sim signoff/herpipe.toml power --corner typical --out build/power.typical
