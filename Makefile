PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

# layouts that hold MOS devices, each of which needs its guard ring
RINGED := diff_pair_n diff_pair_p current_mirror lo_quad guard_ring

.PHONY: all venv views spice gds check-guardring signoff test study-quad study-mixer study-crossings clean

all: views signoff

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: spice gds

spice: venv
	$(PY) -m cusp_cells.build spice --out $(BUILD)/spice

gds: venv
	$(PY) -m cusp_cells.build gds --out $(BUILD)/gds

# reads the built layouts as they are, so a planted fault in them is not drawn over
check-guardring: venv
	$(PY) -m cusp_cells.checks.guard_ring $(RINGED:%=$(BUILD)/gds/%.gds)

signoff: views check-guardring
	signoff run signoff/primitives.toml
	signoff run signoff/mixer.toml

# run once outside CI; its table goes into doc/primitives.rst
study-quad: venv
	$(PY) benches/quad_sensitivity.py --out $(BUILD)/study/quad_sensitivity

study-mixer: spice
	$(PY) benches/mixer_op.py --out $(BUILD)/study/mixer_op

study-crossings: spice
	$(PY) benches/crossings.py --out $(BUILD)/study/crossings

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
