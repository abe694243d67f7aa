# mahsplitgate build and sign-off targets

PYTHON ?= .venv/bin/python
CORNER ?= tt
BENCH ?= tone
CONFIG := signoff/mahsplitgate.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH ?= $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
export PATH := $(CURDIR)/.venv/bin:$(PATH)
export KLAYOUT_PATH

.PHONY: all setup test check bench sweep signoff pending readme plots crossed model-corners model-record modes-corners modes-record touchstone cpu-table clean gds extract layout-plot

all: check

# virtual environment with the measurement package
setup: .venv/.done
.venv/.done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet numpy scikit-rf matplotlib pytest
	.venv/bin/pip install --quiet -e .
	touch $@

test: setup
	$(PYTHON) -m pytest -q

# one bench at one corner, e.g. make bench BENCH=sparam CORNER=ss_hot
bench: setup extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the power sweep at typical, printing OP1dB and PAE
sweep: setup extract
	signoff sim $(CONFIG) sweep --corner tt

signoff: setup
	signoff run $(CONFIG)

# layout of the output stage, drawn from the sizes in its schematic
gds: build/gds/pa_output.gds
build/gds/pa_output.gds: layout/pa_output.py circuits/pa_output.spice
	mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/pa_output.py $@

# extracted netlist of the output stage, checked for floating wells, with
# its fingers merged so that each device is one PSP instance; the merge
# raises each group's gate resistance, as the datasheet says
EXTRACTED := build/extracted/pa_output_merged.spice
extract: $(EXTRACTED)
$(EXTRACTED): build/gds/pa_output.gds signoff/pa_output.toml scripts/check_wells.py scripts/merge_fingers.py .venv/.done
	signoff extract -D merged= --out build/signoff/pa_output.extract signoff/pa_output.toml pa_output
	$(PYTHON) scripts/check_wells.py build/extracted/pa_output.spice
	$(PYTHON) scripts/merge_fingers.py build/extracted/pa_output.spice build/extracted/pa_output_merged.spice circuits/pa_output.spice

# picture of the layout for the docs
layout-plot: gds
	klayout -zz -r layout/plot_layout.py

# the whole check: tests, every sign-off configuration, the pending list
check: test extract
	scripts/signoff_all.sh
	@echo "== signoff/pending"
	@cat signoff/pending

# crossed corners, outside CI; each bench keeps its own run folder
CROSSED_CONFIG := signoff/crossed/mahsplitgate_crossed.toml
CROSSED_CORNERS := sf,fs,ss_cold_high,ff_hot_low
CROSSED_BENCHES := tone sparam idle stress
crossed: setup
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do \
	  ( signoff sim -j 2 --samples 0 $(CROSSED_CONFIG) $$bench --corner $(CROSSED_CORNERS) > build/crossed/$$bench.log 2>&1 ; \
	    echo "$$bench exit $$?" >> build/crossed/$$bench.log ) & \
	done; wait
	$(PYTHON) scripts/crossed_table.py

# the model bench at every corner, outside CI, then its back-off sweeps and a
# long OFDM record from those tables
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
MODEL_RUNS := build/signoff/mahsplitgate.sim.model/spec/model
model-corners: setup
	mkdir -p build
	signoff sim -j 4 --samples 0 $(CONFIG) model --corner $(MODEL_CORNERS) > build/model_corners.log 2>&1 ; \
	  status=$$? ; tail -n 12 build/model_corners.log ; exit $$status

model-record: setup
	$(PYTHON) scripts/model_corners.py $(MODEL_RUNS) doc/model_corners.rst

# the modes bench at the other corners, outside CI, then the segmentation note
# The corners get their own folder, so that a modes run at tt is kept for the
# note. The commit is taken before the run, because signoff empties the folder.
MODES_CORNERS := ss_hot,ss_cold,ff_cold
MODES_JOBS ?= 3
MODES_OUT := build/signoff/mahsplitgate.modes_corners
modes-corners: setup extract
	mkdir -p build
	commit=$$(git describe --always --dirty --abbrev=7) ; \
	  signoff sim -j $(MODES_JOBS) --samples 0 --out $(MODES_OUT) $(CONFIG) modes --corner $(MODES_CORNERS) \
	    > build/modes_corners.log 2>&1 ; \
	  status=$$? ; mkdir -p $(MODES_OUT) ; echo $$commit > $(MODES_OUT)/commit ; \
	  grep -v vmax build/modes_corners.log | tail -n 12 ; exit $$status

modes-record: setup
	$(PYTHON) scripts/modes_corners.py build/signoff/mahsplitgate/spec/modes \
	  build/signoff/mahsplitgate.sim.modes/spec/modes $(MODES_OUT)/spec/modes \
	  doc/notes/segmentation_benefit.rst

# S-parameters of both modes at every corner as Touchstone files, from the
# sparam bench's own 0.1 to 10 GHz sweep on the extracted stage
TOUCHSTONE_RUNS := build/signoff/mahsplitgate.touchstone
touchstone: setup extract
	signoff sim -j 4 --samples 0 --out $(TOUCHSTONE_RUNS) $(CONFIG) sparam --corner tt,ss_hot,ss_cold,ff_cold \
	  > build/touchstone.log 2>&1 ; status=$$? ; grep -v vmax build/touchstone.log | tail -n 4 ; \
	  [ $$status -eq 0 ] || exit $$status
	$(PYTHON) scripts/touchstone.py $(TOUCHSTONE_RUNS)/spec/sparam build/touchstone

# CPU time of every bench run of the last make check, into the README
cpu-table: setup
	$(PYTHON) scripts/cpu_table.py build/signoff README.md \
	  "Written by \`make cpu-table\` from the run logs of \`make check\` on commit $$(git rev-parse --short HEAD), in CPU minutes."

pending:
	@cat signoff/pending

# results table of the README from the last run's values
readme: setup
	$(PYTHON) scripts/results_table.py build/signoff/mahsplitgate/spec/values.csv

# datasheet curves from the last sign-off run at typical
RUNS := build/signoff/mahsplitgate/spec
plots: setup layout-plot
	$(PYTHON) scripts/plot_sweep.py $(RUNS)/sweep/tt 3.3 doc/sweep_tt.png
	$(PYTHON) scripts/plot_model.py $(RUNS)/model/tt $(RUNS)/modes/tt 3.3 doc

clean:
	rm -rf build
