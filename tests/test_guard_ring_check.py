import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cusp_cells.build import write_gds
from cusp_cells.checks.guard_ring import check_file, findings, main
from tests.cases import guard_ring_cases as cases

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "remove_guard_ring.py"


def only(lines):
    assert len(lines) == 1, lines
    return lines[0]


# complete rings

@pytest.mark.parametrize("device, kind, summary", [
    ("nmos", "p", "1 NMOS region in a p ring tied to vss"),
    ("pmos", "n", "1 PMOS region in an n ring tied to vdd"),
])
def test_complete_ring_passes(tmp_path, device, kind, summary):
    report = check_file(cases.tied_ring(tmp_path, device, kind))
    assert report.findings == []
    assert report.summary().startswith("PASS ") and report.summary().endswith(summary)


def test_label_on_metal3_through_vias_passes(tmp_path):
    assert findings(cases.label_on_metal3(tmp_path)) == []


def test_label_on_metal5_through_vias_passes(tmp_path):
    assert findings(cases.label_on_metal5(tmp_path)) == []


def test_label_on_abutting_pad_passes(tmp_path):
    assert findings(cases.label_beside_ring(tmp_path, 0.0)) == []


# broken rings

@pytest.mark.parametrize("gap, middle", [(0.5, "0.25"), (0.005, "0.0025")])
def test_ring_with_gap_is_open(tmp_path, gap, middle):
    line = only(findings(cases.ring_with_gap(tmp_path, gap)))
    assert "NMOS at (0, 0) um: the tap ring around it is open" in line
    assert f"has no hole, gap at (2, {middle}) um" in line


def test_ring_metal_open(tmp_path):
    line = only(findings(cases.ring_metal_open(tmp_path)))
    assert "Metal1 over the p ring at (-2.5, -2.5; 2.5, 2.5) um is not a closed loop" in line


def test_ring_without_contacts(tmp_path):
    lines = findings(cases.ring_without_contacts(tmp_path))
    assert len(lines) == 2
    assert "p ring at (-2.5, -2.5; 2.5, 2.5) um has no Cont cuts" in lines[0]
    assert "is not tied to vss" in lines[1]


# wrong type

def test_p_ring_around_pmos(tmp_path):
    line = only(findings(cases.p_ring_around_pmos(tmp_path)))
    assert "PMOS at (0, 0) um: enclosed only by a p ring at (-2.5, -2.5; 2.5, 2.5) um, needs an n ring" in line


def test_n_ring_around_nmos(tmp_path):
    line = only(findings(cases.n_ring_around_nmos(tmp_path)))
    assert "NMOS at (0, 0) um: enclosed only by an n ring at (-2.5, -2.5; 2.5, 2.5) um, needs a p ring" in line


# untied rings

def test_ring_without_label(tmp_path):
    line = only(findings(cases.ring_without_label(tmp_path)))
    assert "p ring at (-2.5, -2.5; 2.5, 2.5) um is not tied to vss (no vss label in the top cell)" in line


def test_label_on_pad_5nm_from_ring(tmp_path):
    line = only(findings(cases.label_beside_ring(tmp_path, 0.005)))
    assert "is not tied to vss (vss label on Metal1 at (-2.755, 0) um is on metal not connected" in line


def test_label_on_metal3_without_via2(tmp_path):
    line = only(findings(cases.label_on_metal3(tmp_path, via2=False)))
    assert "is not tied to vss" in line


def test_label_on_metal5_without_via4(tmp_path):
    line = only(findings(cases.label_on_metal5(tmp_path, via4=False)))
    assert "is not tied to vss" in line


# missing rings

def test_bare_device(tmp_path):
    line = only(findings(cases.bare_device(tmp_path)))
    assert "NMOS at (0, 0) um: guard ring missing" in line


@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_of_two_ringed(tmp_path, ringed_first):
    report = check_file(cases.one_of_two_ringed(tmp_path, ringed_first))
    assert "NMOS at (8, 0) um: guard ring missing" in only(report.findings)
    assert report.devices == {"NMOS": 2}


# checks that cannot run

@pytest.mark.parametrize("make, reason", [
    (lambda folder: folder / "absent.gds", "file not found"),
    (cases.garbage, "cannot be read as a layout"),
    (cases.no_top_cell, "the layout has no top cell"),
    (cases.two_top_cells, "2 top cells (first, second) and none named two_top_cells"),
    (cases.ring_only, "no MOS device (GatPoly over Activ) in the top cell ring_only"),
])
def test_check_that_cannot_run_fails(tmp_path, make, reason):
    report = check_file(make(tmp_path))
    assert not report.passed
    assert reason in only(report.findings)
    assert report.summary().startswith("FAIL ")


def test_cli_exit_status(tmp_path, capsys):
    good = cases.tied_ring(tmp_path)
    assert main([str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"PASS {good}")
    assert main([str(good), str(tmp_path / "absent.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"FAIL {tmp_path / 'absent.gds'}: the check could not run"


# project cells and the planted fault

@pytest.mark.parametrize("name, summary", [
    ("diff_pair_n", "NMOS regions in p rings tied to vss"),
    ("diff_pair_p", "PMOS regions in n rings tied to vdd"),
    ("guard_ring", "1 NMOS region in a p ring tied to vss"),
])
def test_project_cells_pass(tmp_path, name, summary):
    report = check_file(write_gds(name, tmp_path))
    assert report.findings == []
    assert summary in report.summary()


def test_removed_guard_ring_is_missing(tmp_path):
    path = write_gds("guard_ring", tmp_path)
    planted = subprocess.run([sys.executable, str(FAULT), str(path)], capture_output=True, text=True)
    assert planted.returncode == 0, planted.stderr
    checked = subprocess.run([sys.executable, "-m", "cusp_cells.checks.guard_ring", str(path)],
                             capture_output=True, text=True, cwd=ROOT)
    assert checked.returncode == 1
    assert "guard ring missing" in checked.stdout
    assert checked.stdout.splitlines()[-1].startswith(f"FAIL {path}")
