PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: setup test unit loop loop-full blocks sampler logic crossings plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv --clear $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# bench loop at typical: the settling run and twenty transistor cycles
loop: setup
	signoff sim signoff/klavik.toml loop --corner tt

# the whole loop on transistors from a 60 ps phase error to a settled lock at every corner, outside CI
loop-full: setup
	$(PY) benches/loop_full.py

blocks: setup
	signoff sim signoff/klavik.toml blocks --corner tt

logic: setup
	signoff sim signoff/klavik.toml logic --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup
	$(PY) scripts/crossings.py

sampler: setup
	signoff sim signoff/klavik.toml sampler --corner tt

# unit tests, then the whole sign-off
test: setup
	$(PY) -m pytest -q
	signoff run signoff/klavik.toml

unit: setup
	$(PY) -m pytest -q

plots: setup
	$(PY) scripts/plots.py
	$(PY) scripts/model_plots.py --blocks build/signoff/klavik/spec/blocks/tt/model --loop build/signoff/klavik/spec/loop/tt

clean:
	rm -rf build
