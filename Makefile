PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

.PHONY: all venv views spice gds signoff test clean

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

signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/mixer.toml

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
