SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON_VENV := build/venv
PY := $(PYTHON_VENV)/bin/python
RTL := rtl/lsar_ctrl.sv rtl/lsar_ctrl_cosim.sv
LEVEL ?= 127

.PHONY: all setup rtl gmid convert test signoff offset-seeds clean

all: rtl

# SET-UP
setup: $(PYTHON_VENV)/.done rtl

$(PYTHON_VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(PYTHON_VENV)
	$(PYTHON_VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# CONTROL LOGIC FOR COSIMULATION
rtl: build/rtl/lsar_ctrl_cosim

build/rtl/lsar_ctrl_cosim: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/lsar_ctrl_cosim.sv rtl/lsar_ctrl.sv

# GM/ID TABLES
gmid: $(PYTHON_VENV)/.done
	$(PY) scripts/gmid.py --out gmid

# MAIN JOB: THE NINE DC LEVELS AT TYPICAL
convert: setup
	signoff sim signoff/lentil_sar.toml dc_levels --corner typical

# TESTS
test: setup
	$(PY) -m pytest -q tests

# SIGN-OFF
signoff: setup
	signoff run signoff/lentil_sar.toml

# COMPARATOR SEEDS IN THE WHOLE CONVERTER
offset-seeds: setup
	signoff sim scripts/offset_seeds.toml dc_levels --out build/offset_seeds 2>&1 | tee doc/runs/offset_seeds.log

clean:
	rm -rf build
