import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sim_cost"
spec = importlib.util.spec_from_file_location("sim_cost", ROOT / "benches" / "sim_cost.py")
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)


def run_folder(tmp_path, logs):
    """A sign-off run folder with one run.log for each (bench, corner) key."""
    for (bench, corner), text in logs.items():
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_two_analyses_are_summed(tmp_path):
    # tran of 2 ns and of 3 ns at 10 ps: 208 and 308 accepted points in the log the case holds
    folder = run_folder(tmp_path, {("stand_in", "tt"): (CASES / "two_analyses.out").read_text()})
    runs = cost.read_runs(folder)
    (run,) = runs["stand_in"]
    assert run.points == 208 + 308
    assert run.seconds == pytest.approx(0.00532557 + 0.00101192)


def test_table_per_point_cost_against_hand_calculation(tmp_path):
    log = "Total analysis time (seconds) = 3.0\nAccepted timepoints = 1000\n"
    slow = "Total analysis time (seconds) = 9.0\nAccepted timepoints = 1000\n"
    folder = run_folder(tmp_path, {("a", "tt"): log, ("a", "ss"): slow, ("b", "tt"): log})
    text = cost.table(cost.read_runs(folder), cores=2)
    assert "| a | 2 | 1000 | 6.0 | 9.0 | 6.00 | 12 |" in text
    assert "| b | 1 | 1000 | 3.0 | 3.0 | 3.00 | 3 |" in text
    assert "15 core seconds, 0.1 minutes on 2 cores" in text
    assert "longest run: a/ss, 9.0 s" in text


@pytest.mark.parametrize("first, second, slowest", [(9.0, 9.5, "b/tt"), (9.5, 9.0, "a/tt")])
def test_longest_run_in_both_orders(tmp_path, first, second, slowest):
    logs = {("a", "tt"): f"Total analysis time (seconds) = {first}\nAccepted timepoints = 10\n",
            ("b", "tt"): f"Total analysis time (seconds) = {second}\nAccepted timepoints = 10\n"}
    text = cost.table(cost.read_runs(run_folder(tmp_path, logs)), cores=2)
    assert f"longest run: {slowest}, {max(first, second):.1f} s" in text


@pytest.mark.parametrize("text, words", [
    ("Accepted timepoints = 1000\n", "1 point counts and 0 analysis times"),
    ("Total analysis time (seconds) = abc\nAccepted timepoints = 10\n", "1 point counts and 0 analysis times"),
    ("no rusage here\n", "0 point counts"),
    ("Total analysis time (seconds) = 0\nAccepted timepoints = 10\n", "no points or no time"),
])
def test_logs_without_a_whole_rusage_block_fail(tmp_path, capsys, text, words):
    folder = run_folder(tmp_path, {("a", "tt"): text})
    assert cost.main([str(folder)]) == 1
    assert words in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert cost.main([str(tmp_path / "nothing")]) == 1
    assert "no sign-off run there" in capsys.readouterr().err
