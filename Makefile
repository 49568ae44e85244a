# hdl21 7.0.0 installs only below Python 3.13 and the studies read TOML with tomllib (3.11), so the venv is made
# from the first Python 3.11 or 3.12 on PATH, 3.11 first because CI was timed on it
PYTHON_RANGE := import sys; sys.exit(not (3, 11) <= sys.version_info[:2] <= (3, 12))
ifndef PYTHON
PYTHON := $(firstword $(foreach candidate,python3.11 python3.12 python3,\
	$(shell $(candidate) -c '$(PYTHON_RANGE)' >/dev/null 2>&1 && echo $(candidate))))
endif
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

# layouts that hold MOS devices, each of which needs its guard ring
RINGED := diff_pair_n diff_pair_p current_mirror lo_quad guard_ring size_guard_ring_long size_guard_ring_fingers \
	size_guard_ring_pmos gilbert_mixer \
	size_pair_n_smallest size_pair_p_smallest size_pair_n_largest size_pair_p_largest size_mirror_n_two size_mirror_p_two \
	size_mirror_n_five size_mirror_p_five size_quad_smallest size_quad_largest size_ring_p_narrow size_ring_n_narrow \
	size_ring_p_wide size_ring_n_wide

.PHONY: all print-python venv views spice gds benches check-guardring signoff example test study-quad study-mixer study-crossings study-prelayout picture clean

all: views signoff example

print-python:
	@echo $(PYTHON)

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	@test -n "$(PYTHON)" || { echo "no Python 3.11 or 3.12 on PATH (hdl21 7.0.0 needs Python below 3.13); set PYTHON=..." >&2; exit 1; }
	@$(PYTHON) -c '$(PYTHON_RANGE)' || { echo "$(PYTHON) is not Python 3.11 or 3.12 (hdl21 7.0.0 needs Python below 3.13)" >&2; exit 1; }
	@echo "venv from $(PYTHON) ($$($(PYTHON) --version))"
	$(PYTHON) -m venv $(VENV)
	@echo "installing requirements.txt into $(VENV) (about 30 s, pip prints nothing meanwhile)"
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@# the package is installed as a path in the venv, which needs no build backend and follows the source tree
	echo "$(CURDIR)" > "$$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/cusp-cells.pth"
	touch $@

views: spice gds benches

spice: venv
	$(PY) -m cusp_cells.build spice --out $(BUILD)/spice

gds: venv
	$(PY) -m cusp_cells.build gds --out $(BUILD)/gds

# one balance bench of each kind for the primitives that signoff/primitives.toml judges
BENCHED := diff_pair_n diff_pair_p current_mirror lo_quad mim_array

benches: venv
	$(PY) -m cusp_cells.build benches $(BENCHED) --out $(BUILD)/benches

# reads the built layouts as they are, so a planted fault in them is not drawn over
check-guardring: venv
	$(PY) -m cusp_cells.checks.guard_ring $(RINGED:%=$(BUILD)/gds/%.gds)

signoff: views check-guardring
	@echo "sign-off of the primitives starts (about 1 minute)"
	signoff run signoff/primitives.toml
	@echo "sign-off of the mixer starts (about 45 minutes on two cores)"
	signoff run signoff/mixer.toml

# the worked example of doc/library.rst, built from its file and signed off whole
EXAMPLE := doc/examples/lna_cells.toml

example: venv
	$(PY) -m cusp_cells.build library $(EXAMPLE) --out $(BUILD)/lna_cells
	signoff run $(BUILD)/lna_cells/lna_cells.toml | tee $(BUILD)/lna_cells/signoff.out
	@tail -n 1 $(BUILD)/lna_cells/signoff.out | grep -q '^SIGNOFF PASS' || { echo "the worked example is not signed off" >&2; exit 1; }

# run once outside CI; its table goes into doc/primitives.rst
study-quad: venv
	$(PY) benches/quad_sensitivity.py --out $(BUILD)/study/quad_sensitivity

study-mixer: spice
	$(PY) benches/mixer_op.py --out $(BUILD)/study/mixer_op

# the mixer's benches on its extracted layout, and the primitives' balance benches on their extracted cells
study-crossings: views
	signoff extract signoff/mixer.toml gilbert_mixer
	signoff extract signoff/primitives.toml $(BENCHED)
	$(PY) benches/crossings.py --netlist $(BUILD)/extracted/gilbert_mixer.spice --workers 6 --out $(BUILD)/study/crossings
	$(PY) benches/crossings.py --primitives $(BUILD)/extracted --out $(BUILD)/study/crossings_primitives

# the primitives' own extracted netlists give most of the wiring estimate
study-prelayout: views
	signoff extract signoff/primitives.toml diff_pair_n diff_pair_p lo_quad mim_array
	$(PY) benches/prelayout.py --out $(BUILD)/study/prelayout

PICTURES := diff_pair_n mim_array gilbert_mixer

picture: gds
	for name in $(PICTURES); do $(PY) doc/render_layout.py $(BUILD)/gds/$$name.gds doc/pictures/$$name.png || exit 1; done

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
