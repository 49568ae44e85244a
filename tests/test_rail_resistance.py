import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rails"
spec = importlib.util.spec_from_file_location("rail_resistance", ROOT / "benches" / "rail_resistance.py")
rails = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rails)


def by_device(path):
    return {(net, group[0], group[2] if group[0] in rails.MOS else group[2]): value
            for net, group, _, value in rails.rail_table(path)}


def test_ladder_against_hand_calculation():
    found = by_device(CASES / "ladder.spice")
    assert found[("vss", "sg13_lv_nmos", "g")] == pytest.approx(3.0)
    assert found[("vdd", "sg13_lv_pmos", "g")] == pytest.approx(0.25)


@pytest.mark.parametrize("reverse", [False, True])
def test_fingers_share_the_current_and_the_worst_finger_counts(tmp_path, reverse):
    lines = (CASES / "fingers.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    if reverse:
        others = [line for line in lines if not line.startswith("X")]
        lines = others[:-1] + list(reversed(devices)) + others[-1:]
    path = tmp_path / "fingers.spice"
    path.write_text("\n".join(lines) + "\n")
    rows = [row for row in rails.rail_table(path) if row[0] == "vss"]
    assert len(rows) == 1
    net, group, members, value = rows[0]
    assert len(members) == 2
    assert value == pytest.approx(1.5)


@pytest.mark.parametrize("limit, word", [(1.5, "yes"), (1.499, "no")])
def test_limit_column_just_either_side(capsys, limit, word):
    assert rails.main([str(CASES / "fingers.spice"), "--limit", str(limit)]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| vss"))
    assert row.endswith(f"| {word} |")


@pytest.mark.parametrize("name, words", [
    ("island.spice", "is not joined to the vss pin"),
    ("garbled.spice", "resistor value cannot be read"),
    ("missing.spice", "not found"),
])
def test_unreadable_input_fails(capsys, name, words):
    assert rails.main([str(CASES / name)]) == 1
    assert words in capsys.readouterr().err


def test_netlist_without_resistance_fails(tmp_path, capsys):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt plain vdd vss g d\nX1 d g vss vss sg13_lv_nmos w=4u l=0.13u\n.ends\n")
    assert rails.main([str(path)]) == 1
    assert "not extracted with resistance" in capsys.readouterr().err
