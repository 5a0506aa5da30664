PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/column.toml

RTL := rtl/sequencer.sv bench/cosim/sequencer_cosim.sv
COSIM := build/rtl/sequencer_cosim.vvp
SETUP := build/.python-packages

.PHONY: all readout check test signoff blocks rtl setup clean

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
readout: $(SETUP) $(COSIM)
	$(SIGNOFF) sim $(CONFIG) readout --corner tt

# TESTS AND SIGN-OFF
check: test blocks signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) $(COSIM)
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# BLOCK BENCHES AT EVERY CORNER
BLOCK_BENCHES := conveyor_zx amplifier_ol sampler_cds level_shifter_edge junctions
CORNERS := tt ss_hot ss_cold ff_cold

blocks: $(SETUP)
	@for bench in $(BLOCK_BENCHES); do \
	    for corner in $(CORNERS); do \
	        out=$$($(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner 2>&1) || { echo "$$out"; exit 1; }; \
	        echo "$$out" | head -n 1; \
	    done; \
	done

clean:
	rm -rf build spec
