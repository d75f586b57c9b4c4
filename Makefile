# necsa flow, one for every block (BLOCK=bias, BLOCK=channel or all, in build order):
# sizing -> netlist -> benches -> layout -> DRC -> LVS -> RC extraction
# -> post-layout benches -> report (figures per block + the one unmet list).
PY      ?= .venv/bin/python
BUILD   ?= build
BLOCK   ?= all
MC_RUNS ?= 200
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

STAMP := .venv/.setup-stamp

.PHONY: all setup flow sizing pre layout signoff post report test mc pvt clean

all: flow

# Debian packages, the project venv and the klayout-pex venv (scripts/setup.sh)
$(STAMP): requirements.txt scripts/setup.sh scripts/install_pex.sh
	bash scripts/setup.sh
	touch $@

setup: $(STAMP)

flow: $(STAMP)
	$(PY) -m necsa.flow all --block $(BLOCK) --build $(BUILD)

sizing: $(STAMP)
	$(PY) -m necsa.flow sizing --block $(BLOCK) --build $(BUILD)

pre: $(STAMP)
	$(PY) -m necsa.flow pre --block $(BLOCK) --build $(BUILD)

layout: $(STAMP)
	$(PY) -m necsa.flow layout --block $(BLOCK) --build $(BUILD)

# layout, kit DRC (block level, no density) and LVS, RC extraction
signoff: $(STAMP)
	$(PY) -m necsa.flow layout signoff pex --block $(BLOCK) --build $(BUILD)

post: $(STAMP)
	$(PY) -m necsa.flow post --block $(BLOCK) --build $(BUILD)

report: $(STAMP)
	$(PY) -m necsa.flow report --block $(BLOCK) --build $(BUILD)

# the tests run the main job once (build/ci, as `make flow` does) and hold it to the
# spec; the tests that do not read its outputs run beside it (scripts/test.sh)
test: $(STAMP)
	PY=$(PY) bash scripts/test.sh

# the channel's full PVT grid (225 points, on the system bench with the bias block)
# pre-layout -> doc/reports/pvt.{md,json} (commit them)
pvt: $(STAMP)
	$(PY) -m necsa.flow pvt --block channel --build $(BUILD)

# a longer fixed-seed Monte Carlo than CI's (both blocks: the channel's figures and
# the bias block's tap spread)
mc: $(STAMP)
	$(PY) -m necsa.flow pre report --block $(BLOCK) --mc $(MC_RUNS) --build $(BUILD)

clean:
	rm -rf $(BUILD)
