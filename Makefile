SIGNOFF ?= signoff

# PYTHON ENVIRONMENT
# The measurements run from a virtual environment, because a Debian Python refuses a system-wide pip
# install. Its bin comes first on PATH, so the benches' post commands (python3 -m measure...) use it.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/column.toml

RTL := rtl/sequencer.sv bench/cosim/sequencer_cosim.sv
COSIM := build/rtl/sequencer_cosim.vvp
SETUP := $(VENV)/.installed
comma := ,

.PHONY: all readout check test signoff crossings layout rtl setup clean

all: check

# SET-UP
setup: $(SETUP)

$(SETUP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# SEQUENCER FOR CO-SIMULATION
rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# SEQUENCER LINT
.PHONY: lint
lint:
	verilator --lint-only -Wall rtl/sequencer.sv

# MAIN JOB
# Rows 0 and 15 read under the sequencer at the typical corner.
readout: $(SETUP) $(COSIM) layout
	$(SIGNOFF) sim $(CONFIG) readout --corner tt

# TESTS AND SIGN-OFF
check: test signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the drawn blocks' own and the column's, each whole.
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
SMALL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

# The column's runs fill every core, so it runs alone. The small configurations then run side by
# side, each into its own log, which is printed when all have ended.
signoff: $(SETUP) $(COSIM) layout
	status=0; \
	echo "== $(SIGNOFF) run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	mkdir -p build/logs; \
	pids=""; \
	for config in $(SMALL_CONFIGS); do \
	    $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SMALL_CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, with the noise,
# settling, reset-noise, next-stage and sample-command benches, whose rows the passives, the supply
# and the temperature move. The configuration
# sits outside signoff/ because CI must not run it whole. The record goes to build/crossings.txt.
CROSSING_CONFIG := bench/crossings.toml
CROSSING_BENCHES := conveyor_zx amplifier_ol sampler_cds level_shifter_edge follower ron noise settle reset_noise next_stage \
    pd_disturb nondestructive
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ff_cold_wcs,ss_hot_bcs
CROSSING_CORES ?= 2

crossings: $(SETUP)
	mkdir -p build
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) \
	    > build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; exit $$status

# NEXT STAGE WITHOUT ITS RESET
# CI runs the next-stage bench with the reset rule alone. The pair that a next stage keeps without
# the rule is printed by this run, at tt and ff_cold, into build/next_stage_no_reset.txt.
.PHONY: next-stage-no-reset
next-stage-no-reset: $(SETUP) layout
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) next_stage --corner tt,ff_cold -j 2 --at reset_rule=0 \
	    > build/next_stage_no_reset.txt 2>&1; status=$$?; cat build/next_stage_no_reset.txt; exit $$status

# SAMPLE COMMAND'S NOISE
# The reset-noise deck and the noise bench at gate 1, where the read noise is highest, at the four
# corners and the two noise crossings, two runs at a time, outside CI. The record is committed in
# runs/mode_noise/noise.txt. A missed row must not stop the record, so the noise runs' exit status
# is ignored. A run that printed no figures stops the record's script instead.
MODE_NOISE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_bcs,ff_hot_3v0
MODE_NOISE_RUNS := build/signoff/crossings.sim

.PHONY: mode-noise
mode-noise: $(SETUP) layout
	$(SIGNOFF) sim $(CROSSING_CONFIG) reset_noise --corner $(MODE_NOISE_CORNERS) -j 2
	-$(SIGNOFF) sim $(CROSSING_CONFIG) noise --corner $(MODE_NOISE_CORNERS) --at gate=1 -j 2
	$(PYTHON) -m measure.mode_noise $(MODE_NOISE_RUNS).reset_noise/spec/reset_noise \
	    $(MODE_NOISE_RUNS).noise/spec/noise runs/mode_noise $(subst $(comma), ,$(MODE_NOISE_CORNERS))

# DESIGN NOTE
# MRD's curves at the four corners into runs/mrd_region, then the note's pictures from those tables.
# The deck has no supply, so signoff refuses a list of corners for it and gets one a call.
DEVICE_CONFIG := bench/device.toml
DEVICE_CORNERS := tt ss_hot ss_cold ff_cold
DEVICE_RUNS := build/signoff/device.sim.mrd_region/spec/mrd_region

.PHONY: design-note
design-note: $(SETUP)
	mkdir -p runs/mrd_region
	for corner in $(DEVICE_CORNERS); do \
	    $(SIGNOFF) sim $(DEVICE_CONFIG) mrd_region --corner $$corner || exit 1; \
	    $(PYTHON) -m measure.mrd record $(DEVICE_RUNS)/$$corner runs/mrd_region $$corner || exit 1; \
	done
	$(PYTHON) doc/design_note_plot.py

# SEQUENCER THROUGH THE OPENROAD FLOW
# Routed into build/flow, printing the figures of the flow bench.
.PHONY: flow
flow: $(SETUP)
	$(PYTHON) -m flow.run

# MODEL RECORDS
# The model bench at the four corners gives each corner's parameters. The model then reads a fine
# transfer curve of rows 0 and 15 and full frames in both modes. Tables and a summary go to
# runs/model, misses too. A missed model row does not stop the record.
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
MODEL_RUNS := build/signoff/column.sim.model/spec/model

.PHONY: records
records: $(SETUP) layout
	-$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 4
	$(PYTHON) -m measure.records $(MODEL_RUNS) runs/model $(subst $(comma), ,$(MODEL_CORNERS))

# LAYOUT
# Every drawn cell into build/gds, in one KLayout process because the kit's PCells run one at a time.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

clean:
	rm -rf build spec
