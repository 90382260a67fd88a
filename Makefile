SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
GMID := build/gmid
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
REQUIREMENTS := lysbuf_meas/requirements.txt layout/requirements.txt datasheet/requirements.txt
GDS := build/gds/lysbuf.gds

# Recipes, and the posts that signoff starts, take python3 from the venv.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tables sizes model layout picture sim headroom offset_record psrr_paths handover crossings ready_record wake_record attempt distortion datasheet pytest signoff test clean

all: sizes

# PYTHON PACKAGES
# The venv is made again from scratch when a requirements file changes, so no package is left over.
venv: $(VENV)/installed

$(VENV)/installed: $(REQUIREMENTS)
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q $(addprefix -r ,$(REQUIREMENTS))
	touch $@

# GM/ID TABLES
tables: $(GMID)/nfet_01v8_lvt_tt.csv

$(GMID)/nfet_01v8_lvt_tt.csv: sizing/gmid_sweep.py | venv
	$(PYTHON) sizing/gmid_sweep.py --out $(GMID) --corners $(CORNERS) --jobs 2

sizes: venv tables
	$(PYTHON) sizing/size_devices.py --tables $(GMID) --devices sizing/devices.csv

# MODEL
model: build/model/lysbuf.osdi

build/model/lysbuf.osdi: model/lysbuf.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# LAYOUT
# the GDS, then Magic's LEF abstract of it in build/lef/lysbuf.lef
layout: venv
	$(PYTHON) layout/lysbuf.py
	$(PYTHON) layout/lef.py

# for make sim, drawn only when missing or older than a schematic or the layout script
$(GDS): $(wildcard circuit/*.sp layout/*.py) | venv
	$(PYTHON) layout/lysbuf.py

# Generated: doc/layout.png, a picture of the drawn macro
picture: layout
	klayout -b -r layout/picture.py -rd gds=build/gds/lysbuf.gds -rd png=doc/layout.png

# MAIN JOB
sim: venv $(GDS)
	signoff sim signoff/lysbuf.toml settle --corner tt

# RECORDS OUTSIDE CI
# cores for each signoff sim run of the records below, as in make distortion JOBS=2;
# the figures do not depend on it
JOBS ?=
SIM_JOBS = $(if $(JOBS),-j $(JOBS))
HEADROOM_RUN := signoff sim signoff/lysbuf.toml headroom --schematic
headroom: venv
	$(HEADROOM_RUN)
	$(PYTHON) sizing/headroom_report.py build/signoff/lysbuf.sim.headroom/spec/headroom \
	  --command "make headroom" > doc/headroom.md

# 200 samples on the extracted macro, with seeds other than the offset row's
OFFSET_RUN := signoff sim signoff/lysbuf.toml offset --corner tt --samples 200 --seed 23 --out build/signoff/offset_record
offset_record: venv layout
	$(OFFSET_RUN)
	$(PYTHON) sizing/offset_report.py build/signoff/offset_record/spec/offset --command "$(OFFSET_RUN)" > build/offset.md
	mv build/offset.md doc/offset.md

PSRR_RUN := signoff sim signoff/lysbuf.toml psrr_paths --schematic --corner tt --out build/signoff/psrr_paths
psrr_paths: venv
	$(PSRR_RUN) | $(PYTHON) sizing/psrr_report.py --command "$(PSRR_RUN)" > doc/psrr.md

# the loop's phase on probed copies through the handover and at either end, extracted
HANDOVER_RUN := signoff sim signoff/lysbuf.toml handover --corner tt,ff_cold,ff_hot --at level=0.17,0.34,0.4,0.83 \
  --out build/signoff/handover
handover: venv layout
	rm -rf build/signoff/handover
	$(HANDOVER_RUN) $(SIM_JOBS)
	$(PYTHON) sizing/handover_report.py build/signoff/handover/spec/handover --command "$(HANDOVER_RUN)" \
	  --commit "$$(git describe --always --dirty)" > build/handover.md
	mv build/handover.md doc/handover.md

crossings: venv
	bench/crossings.sh

ready_record: venv
	bench/ready_record.sh

# Generated: doc/wake.md and doc/wake_tail.png, the wake bench at ss_hot with the NMOS tail beside the pad
# signoff sim exits 1 when a run misses a row (the stretch kick rows), which is a record here, not a failure
WAKE_RUN := signoff sim signoff/lysbuf.toml wake --corner ss_hot --out build/signoff/wake_record
wake_record: venv layout
	$(WAKE_RUN) $(SIM_JOBS) || test $$? -eq 1
	$(PYTHON) datasheet/wake_record.py build/signoff/wake_record/spec/wake/ss_hot --command "$(WAKE_RUN)" \
	  --commit "$$(git rev-parse --short HEAD)" --png doc/wake_tail.png > build/wake.md
	mv build/wake.md doc/wake.md

# a recorded design attempt, rerun on a copy of its base commit:
# make attempt PATCH=doc/attempts/NAME.patch RUN="loop --corner ff_hot --at level=0.4"
attempt:
	@test -n "$(PATCH)" -a -n "$(RUN)" || { echo "make attempt needs PATCH and RUN" >&2; exit 2; }
	bench/attempt.sh $(PATCH) $(RUN)


DISTORTION_RUN := build/signoff/lysbuf.sim.distortion/spec/distortion/tt
# the extracted macro at the corners and in the cases that separate the mechanisms; every run of
# the deck drives the pin directly and through 10 kOhm
THD_RUN := signoff sim signoff/lysbuf.toml thd_transistor
THD_CORNERS := $(THD_RUN) --corner tt,ss_cold,ss_hot,ff_hot --out build/signoff/thd_corners
THD_LEVELS := $(THD_RUN) --corner tt --at center=0.25,0.4,0.5,0.75 --at vpp=0.4 --out build/signoff/thd_levels
THD_RETURN := $(THD_RUN) --corner tt --at center=0.25,0.75 --at vpp=0.4 --at ret=1 --out build/signoff/thd_return
# signoff sim exits 1 when a run misses the thd_transistor row, which is a record here, not a failure
distortion: venv model layout
	signoff sim signoff/lysbuf.toml distortion --corner tt $(SIM_JOBS)
	for run in "$(THD_CORNERS)" "$(THD_LEVELS)" "$(THD_RETURN)"; do \
	  $$run $(SIM_JOBS) || test $$? -eq 1 || exit 1; done
	$(PYTHON) datasheet/distortion.py $(DISTORTION_RUN)/distortion.csv --command "make distortion" \
	  --run "$(THD_CORNERS)" build/signoff/thd_corners --run "$(THD_LEVELS)" build/signoff/thd_levels \
	  --run "$(THD_RETURN)" build/signoff/thd_return \
	  > build/distortion.md
	mv build/distortion.md doc/distortion.md

# Generated: doc/datasheet.md and its curves in doc/datasheet/, from the last sign-off run of
# signoff/lysbuf.toml, the transfer and loop benches, the input bench over the input level,
# make distortion and the LEF of make layout
# signoff sim exits 1 when a row misses, and the loop-gain rows are out of reach; the curves need only
# the runs, which plots.py refuses to draw without, so only that status is let through.
INPUT_RUN := signoff sim signoff/lysbuf.toml input --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
  --at level=0.1,0.17,0.25,0.3,0.35,0.4,0.45,0.5,0.6,0.7,0.83,0.9 --out build/signoff/input_loading
datasheet: venv
	signoff sim signoff/lysbuf.toml transfer loop $(SIM_JOBS) || test $$? -eq 1
	$(INPUT_RUN) $(SIM_JOBS)
	$(PYTHON) datasheet/plots.py --run build/signoff/lysbuf/spec --netlist extracted \
	  --transfer build/signoff/lysbuf.sim.transfer+loop/spec/transfer \
	  --loop build/signoff/lysbuf.sim.transfer+loop/spec/loop \
	  --distortion $(DISTORTION_RUN)/distortion.csv --input build/signoff/input_loading/spec/input --out doc/datasheet
	$(PYTHON) datasheet/build.py datasheet/datasheet.md.in --spec build/signoff/lysbuf/spec \
	  --config signoff/lysbuf.toml --run "signoff run signoff/lysbuf.toml" \
	  --lef build/lef/lysbuf.lef --netlists circuit/lysbuf*.sp \
	  --input build/signoff/input_loading/spec/input --input-run "$(INPUT_RUN)" > build/datasheet.md
	mv build/datasheet.md doc/datasheet.md

# CHECKS
pytest: venv
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 2 on ERROR; the last line is checked as well,
# so a crash that leaves no verdict also stops the build. The configurations run side by side,
# because the faults of the first leave cores idle that the drawn macro's checks can use.
signoff: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build; rm -f build/signoff-*.log.status; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  { signoff run $$config > $$log 2>&1; echo $$? > $$log.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; cat $$log; \
	  test "$$(cat $$log.status)" = 0 || status=1; \
	  case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: sizes model layout pytest signoff

clean:
	rm -rf build
