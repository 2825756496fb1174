# ============================================================================
# Makefile  -  herpipe builds, tests and sign-off
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
RUN     := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= ota
CORNER  ?= typical

.PHONY: all venv generated test signoff check sine sim clean

all: venv generated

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

generated: $(STAIRCASES:%=build/%_levels.inc)
	@for name in $(STAIRCASES); do \
		diff -u benches/$${name}_levels.inc build/$${name}_levels.inc || exit 1; \
	done

# ============================================================================
# tests and sign-off
# ============================================================================

test: venv generated
	$(RUN) python3 -m pytest -q tests

signoff: venv
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(RUN) signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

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

clean:
	rm -rf build
