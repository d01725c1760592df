# etwave: the two set-up commands of README.md are `make sample` and `make test`.
SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
VPY := $(VENV)/bin/python
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: setup sample constraints samples test unmet bench clean

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.installed
	$(VPY) -m etwave.checktools

# The main job on the default sample: the seven cells at typ 1.20 V 25 C, both netlists, every
# gate, with CI's sample of constraint tables (etwave.conjob.SAMPLE).  OUT and ARGS pass another
# folder and the job's options (`make sample ARGS="--cells sg13g2_dfrbp_1 --kinds plain"`).  The
# job checks the tools and the kit itself, so that a missing one is a results.json that says so.
OUT ?= out/sample
ARGS ?=
sample: $(VENV)/.installed
	$(VPY) -m etwave sample --out $(OUT) $(ARGS)

# Every constraint table of the seven cells (CI runs a fixed sample, one table of every
# timing_type: etwave.conjob.SAMPLE), with the delay arcs and every gate on both netlists.
constraints: setup
	$(VPY) -m etwave sample --constraints all --out out/constraints

# samples/: the extracted-netlist files of the seven cells with every constraint table, as the
# full extracted run writes them (tables listed as misses left out).  The run's verdict may be a
# miss (`make constraints` fails today: unmet list U57); a run that could not run copies nothing.
# tests/test_samples.py and tests/test_sample.py fail when samples/ is not what the product writes.
samples: setup
	$(VPY) -m etwave sample --constraints all --kinds extracted --out out/samples; status=$$?; \
	if [ $$status -ge 2 ]; then exit $$status; fi; \
	cp out/samples/extracted/*__typ_1p20V_25C.lib samples/

# The tests; the unmet list is printed last whatever they gave (under CI, .ci/run prints it).
test: setup
	$(VPY) -m pytest -q -ra tests; status=$$?; \
	if [ -z "$${CI:-}" ]; then $(VPY) -m etwave.unmet || status=2; fi; exit $$status

unmet: setup
	$(VPY) -m etwave.unmet

bench: setup
	$(VPY) -m etwave.bench

clean:
	rm -rf out build
