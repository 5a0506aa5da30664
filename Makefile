PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/column.toml

RTL := rtl/sequencer.sv bench/cosim/sequencer_cosim.sv
COSIM := build/rtl/sequencer_cosim.vvp
SETUP := build/.python-packages

.PHONY: all readout check test signoff crossings layout rtl setup clean

all: check

# SET-UP
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

# SEQUENCER FOR CO-SIMULATION
rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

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

signoff: $(SETUP) $(COSIM) layout
	status=0; \
	for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges. The configuration
# sits outside signoff/ because CI must not run it. The record goes to build/crossings.txt.
CROSSING_CONFIG := bench/crossings.toml
CROSSING_BENCHES := conveyor_zx amplifier_ol sampler_cds level_shifter_edge follower ron
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ff_cold_wcs,ss_hot_bcs
CROSSING_CORES ?= 2

crossings: $(SETUP)
	mkdir -p build
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_CORES) \
	    > build/crossings.txt 2>&1; status=$$?; cat build/crossings.txt; exit $$status

# LAYOUT
# Every drawn cell into build/gds, in one KLayout process because the kit's PCells run one at a time.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py

clean:
	rm -rf build spec
