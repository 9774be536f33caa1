PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all setup kit lane plots lane-states check test signoff channel netlists blocks bringup clean

all: check

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/done kit

kit:
	bash scripts/kit.sh

# the lane at one corner, with its far-end eye
lane: setup
	$(PY) -m lieedgetx.lane --corner $(CORNER) --plot build/lane/$(CORNER)/eye.png
	@echo "far-end eye: build/lane/$(CORNER)/eye.png"

# the committed eye is the lane's own plot at tt
plots: lane
	cp build/lane/tt/eye.png doc/eye_tt.png

# the lane from each start state of the dividers
lane-states: setup
	$(PY) -m lieedgetx.lane --corner tt --state 0 --folder build/lane/state0
	$(PY) -m lieedgetx.lane --corner tt --state 1 --folder build/lane/state1

test: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run signoff/lane.toml

check: test signoff

# generated: the channel's netlist and its loss plot
channel: setup
	$(PY) -m lieedgetx.channel

blocks: kit
	for deck in benches/blocks/*.sp; do scripts/spicerun $$deck > /dev/null || exit 1; echo "$$deck ok"; done

# behavioural stand-ins swapped for transistors one block at a time
bringup: setup
	bash scripts/bringup.sh

clean:
	rm -rf build

# generated: the netlists with one instance a unit device or latch
netlists:
	python3 scripts/ffe_driver.py
	python3 scripts/ser8to2.py

# tx_core read by yosys through slang, failing on any error
.PHONY: rtl-lint
rtl-lint:
	yosys -q -p "read_slang rtl/*.sv --top tx_core; hierarchy -check -top tx_core; proc; check -assert"

# the logic bench: tx_core's cases and reset test on Icarus, closed around the model
.PHONY: logic
logic: $(VENV)/done
	$(PY) -m tb.logic
