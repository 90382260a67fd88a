SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
GMID := build/gmid
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sizes sim pytest signoff test clean

all: sizes

# GM/ID TABLES
tables: $(GMID)/nfet_01v8_lvt_tt.csv

$(GMID)/nfet_01v8_lvt_tt.csv: sizing/gmid_sweep.py
	$(PYTHON) sizing/gmid_sweep.py --out $(GMID) --corners $(CORNERS) --jobs 2

sizes: tables
	$(PYTHON) sizing/size_devices.py --tables $(GMID) --devices sizing/devices.csv

# MAIN JOB
sim:
	signoff sim signoff/lysbuf.toml settle --corner tt

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 2 on ERROR; the last line is checked as well,
# so a crash that leaves no verdict also stops the build.
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config | tee $$log || status=1; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: sizes pytest signoff

clean:
	rm -rf build
