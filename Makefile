# necsa flow: sizing -> netlist -> benches -> layout -> DRC -> LVS -> RC extraction
# -> post-layout benches -> report (figures table + the one unmet list).
PY      ?= .venv/bin/python
BUILD   ?= build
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
	$(PY) -m necsa.flow all --build $(BUILD)

sizing: $(STAMP)
	$(PY) -m necsa.flow sizing --build $(BUILD)

pre: $(STAMP)
	$(PY) -m necsa.flow pre --build $(BUILD)

layout: $(STAMP)
	$(PY) -m necsa.flow layout --build $(BUILD)

# layout, kit DRC (block level, no density) and LVS, RC extraction
signoff: $(STAMP)
	$(PY) -m necsa.flow layout signoff pex --build $(BUILD)

post: $(STAMP)
	$(PY) -m necsa.flow post --build $(BUILD)

report: $(STAMP)
	$(PY) -m necsa.flow report --build $(BUILD)

# the tests run the main job once (build/ci) and hold it to the spec
test: $(STAMP)
	$(PY) -m pytest -q -ra tests

# the full PVT grid (225 points) pre-layout -> doc/reports/pvt.{md,json} (commit them)
pvt: $(STAMP)
	$(PY) -m necsa.flow pvt --build $(BUILD)

# a longer fixed-seed Monte Carlo than CI's
mc: $(STAMP)
	$(PY) -m necsa.flow pre report --mc $(MC_RUNS) --build $(BUILD)

clean:
	rm -rf $(BUILD)
