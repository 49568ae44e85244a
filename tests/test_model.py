import math
import shutil
import subprocess
from pathlib import Path

import pytest

from cusp_cells import behavioural
from cusp_cells.behavioural import ModelError, misses, reference_figures

ROOT = Path(__file__).resolve().parents[1]

REFERENCE = {"gain_db": 13.0, "iip3_dbm": 2.0, "idd_ma": 1.8, "idd_ua": 0.08, "settle_ns": 150.0}


def shifted(name, value):
    return REFERENCE | {name: value}


@pytest.mark.parametrize("name, inside, outside", [
    ("gain_db", [12.01, 13.99], [11.99, 14.01]),
    ("iip3_dbm", [0.01, 3.99], [-0.01, 4.01]),
    ("idd_ma", [1.621, 1.979], [1.619, 1.981]),
    ("idd_ua", [0.0721, 0.0879], [0.0719, 0.0881]),
    ("settle_ns", [120.1, 179.9], [119.9, 180.1]),
])
def test_each_tolerance_just_inside_and_just_past_both_ways(name, inside, outside):
    for value in inside:
        assert misses(shifted(name, value), REFERENCE) == []
    for value in outside:
        found = misses(shifted(name, value), REFERENCE)
        assert len(found) == 1 and found[0].startswith(f"{name}:")


def test_several_misses_are_all_named():
    found = misses(REFERENCE | {"gain_db": 20.0, "settle_ns": 300.0}, REFERENCE)
    assert [line.split(":")[0] for line in found] == ["gain_db", "settle_ns"]


def test_missing_or_unusable_figures_fail():
    with pytest.raises(ModelError, match="no figure settle_ns on the model"):
        misses({name: value for name, value in REFERENCE.items() if name != "settle_ns"}, REFERENCE)
    with pytest.raises(ModelError, match="no figure idd_ma on the reference"):
        misses(REFERENCE, {name: value for name, value in REFERENCE.items() if name != "idd_ma"})
    with pytest.raises(ModelError, match="reference idd_ua of 0 is not positive"):
        misses(REFERENCE, REFERENCE | {"idd_ua": 0.0})


def test_reference_line_is_read_and_a_garbled_one_fails(tmp_path):
    figures = reference_figures()
    assert set(behavioural.TOLERANCES) <= set(figures)
    model = tmp_path / "model.sp"
    model.write_text("* generated\n* figures of that run at tt: gain_db=13.4 idd_ma=x\n")
    with pytest.raises(ModelError, match="'idd_ma=x' is not NAME=NUMBER"):
        reference_figures(model)
    model.write_text("* generated\n.subckt gilbert_mixer\n")
    with pytest.raises(ModelError, match="no line of the run's figures"):
        reference_figures(model)


def test_missing_openvaf_or_a_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(ModelError, match="openvaf failed"):
        behavioural.compile_model(broken, tmp_path / "osdi")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="openvaf is not on PATH"):
        behavioural.compile_model(behavioural.SOURCE, tmp_path / "osdi")


def test_model_holds_to_the_extracted_typical_run(tmp_path):
    figures, found = behavioural.check(tmp_path)
    assert found == []
    reference = reference_figures()
    assert figures["gain_db"] == pytest.approx(reference["gain_db"], abs=0.1)
    assert figures["idd_ma"] == pytest.approx(reference["idd_ma"], rel=0.01)


def test_model_of_wrong_gain_fails_the_comparison(tmp_path):
    copy = tmp_path / "copy"
    (copy / "models").mkdir(parents=True)
    shutil.copy(behavioural.SOURCE, copy / "models")
    patch = ROOT / "tests" / "faults" / "model_gain_wrong.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    figures, found = behavioural.check(tmp_path / "run", source=copy / "models" / "gilbert_mixer.va",
                                       benches=("conversion",))
    assert figures["gain_db"] == pytest.approx(reference_figures()["gain_db"] + 20 * math.log10(2),
                                               abs=0.3)
    assert [line.split(":")[0] for line in found] == ["gain_db"]


def test_check_covers_every_figure_with_all_benches(tmp_path, monkeypatch):
    monkeypatch.setattr(behavioural, "run_bench", lambda folder, osdi, model, bench: {
        "conversion": {"gain_db": 13.49, "idd_ma": 1.845}, "twotone": {"iip3_dbm": 1.95},
        "enable": {"settle_ns": 97.0}, "powerdown": {"idd_ua": 0.5}}[bench])
    _, found = behavioural.check(tmp_path)
    assert [line.split(":")[0] for line in found] == ["idd_ua"]


def fit_module():
    import importlib.util

    spec = importlib.util.spec_from_file_location("fit", ROOT / "models" / "fit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROWS = """row,where,value,unit,netlist
gain,tt,13.49,dB,layout
gain,ss_hot,12.39,dB,layout
iip3,tt,1.95,dBm,layout
core_current,tt,1.845,mA,layout
enable_settle,tt,155.08,ns,layout
powerdown_current,tt,0.077,uA,layout
offset,"tt, 3sigma of 30 samples",-17.9,mV,layout
offset,"tt, 3sigma of 30 samples",18.0,mV,layout
"""


def write_run(folder, rows=ROWS, log="if_cm_v = 0.8485\n"):
    (folder / "spec" / "enable" / "tt").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(rows)
    if log is not None:
        (folder / "spec" / "enable" / "tt" / "post.log").write_text(log)


def test_fit_reads_the_typical_corner_only(tmp_path):
    write_run(tmp_path)
    figures = fit_module().typical_figures(tmp_path)
    assert figures == {"gain_db": 13.49, "iip3_dbm": 1.95, "idd_ma": 1.845, "settle_ns": 155.08, "idd_ua": 0.077,
                       "vos_mv": pytest.approx(0.05), "if_cm_v": 0.8485}


@pytest.mark.parametrize("rows, log, reason", [
    (None, "if_cm_v = 0.8\n", "no such file"),
    (ROWS.replace("iip3,tt", "iip3,ss_hot"), "if_cm_v = 0.8\n", "no typical figure for iip3_dbm"),
    ("\n".join(ROWS.splitlines()[:-1]) + "\n", "if_cm_v = 0.8\n", "the offset bounds"),
    (ROWS, None, "post.log: no such file"),
    (ROWS, "if_mv = 45\n", "no if_cm_v"),
])
def test_fit_refuses_a_run_it_cannot_read(tmp_path, rows, log, reason):
    if rows is None:
        (tmp_path / "spec" / "enable" / "tt").mkdir(parents=True)
        (tmp_path / "spec" / "enable" / "tt" / "post.log").write_text(log)
    else:
        write_run(tmp_path, rows, log)
    with pytest.raises(ModelError, match=reason):
        fit_module().typical_figures(tmp_path)


def test_typical_corner_comes_from_the_limits(tmp_path):
    corner = behavioural.typical_corner()
    assert (corner["process"], corner["temp"], corner["vdd"]) == ("tt", 27, 1.2)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\n')
    with pytest.raises(ModelError, match="no corner tt"):
        behavioural.typical_corner(limits)
