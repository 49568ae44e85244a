import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MIXER_LEF = ROOT / "lef" / "gilbert_mixer.lef"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TOP_METAL = "TopMetal2"
TIMEOUT_S = 120

PINS = {
    "rfp": ("INPUT", "SIGNAL"),
    "rfn": ("INPUT", "SIGNAL"),
    "lop": ("INPUT", "SIGNAL"),
    "lon": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "ifp": ("OUTPUT", "SIGNAL"),
    "ifn": ("OUTPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}
SUPPLIES = ("vdd", "vss")


class ReportError(Exception):
    pass


# reading the LEF and OpenROAD's output

def lef_pins(text):
    """Direction, use and port layers of every PIN of a LEF macro."""
    pins = {}
    name = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            if name is not None or len(words) != 2:
                raise ReportError(f"unexpected PIN line {line.strip()!r}")
            name = words[1]
            pins[name] = {"direction": None, "use": None, "layers": set()}
        elif name is None:
            continue
        elif words[0] == "END" and words[1:] == [name]:
            name = None
        elif words[0] in ("DIRECTION", "USE", "LAYER"):
            if len(words) != 2:
                raise ReportError(f"unexpected {words[0]} line {line.strip()!r} in PIN {name}")
            if words[0] == "LAYER":
                pins[name]["layers"].add(words[1])
            else:
                pins[name][words[0].lower()] = words[1]
    if name is not None:
        raise ReportError(f"PIN {name} has no END")
    return pins


def read_report(text):
    """Pins as OpenROAD reads them, and the layer of each access point by pin, from place_mixer.tcl's output."""
    pins = {}
    access = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("mixer-"):
            continue
        if words[0] == "mixer-pin" and len(words) == 4:
            pins[words[1]] = (words[2], words[3])
        elif words[0] == "mixer-access" and len(words) == 3:
            access.setdefault(words[1], []).append(words[2])
        elif words[0] == "mixer-end" and len(words) == 1:
            ended = True
        else:
            raise ReportError(f"unparsed line {line.strip()!r}")
    if not ended:
        raise ReportError("no mixer-end line, so the script stopped early")
    return pins, access


def faults(pins, access):
    """Pins that are missing, read wrongly or out of a router's reach."""
    found = []
    if sorted(pins) != sorted(PINS):
        found.append(f"pins {sorted(pins)}, not {sorted(PINS)}")
    for name, kind in PINS.items():
        if name in pins and pins[name] != kind:
            found.append(f"{name} reads as {' '.join(pins[name])}, not {' '.join(kind)}")
        if not access.get(name):
            found.append(f"{name} has no access point")
        elif name in SUPPLIES and TOP_METAL not in access[name]:
            found.append(f"{name} has no access point on {TOP_METAL}")
    found += [f"access points on {name}, which is no pin" for name in sorted(set(access) - set(PINS))]
    return found


def place(lef, folder):
    """Runs place_mixer.tcl on a mixer's LEF; what it prints, read, or a ReportError that says why there is none."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ReportError("openroad is not on PATH")
    environment = dict(os.environ, TECH_LEF=str(TECH_LEF), MACRO_LEF=str(lef), NETLIST=str(CASES / "place_mixer.v"))
    command = [openroad, "-no_init", "-exit", str(CASES / "place_mixer.tcl")]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"openroad ran past {TIMEOUT_S} s") from None
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-4:])
        raise ReportError(f"openroad exit {run.returncode}:\n{tail}")
    return read_report(run.stdout)


def without_port(text, pin, layer):
    """The LEF text with the PORT on layer taken out of one PIN."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f"  PIN {pin}\n")
    end = lines.index(f"  END {pin}\n", start)
    for index in range(start, end):
        if lines[index].strip() == "PORT" and lines[index + 1].split()[:2] == ["LAYER", layer]:
            close = lines.index("    END\n", index)
            return "".join(lines[:index] + lines[close + 1:])
    raise ValueError(f"PIN {pin} has no PORT on {layer}")


# the committed LEF

def test_every_pin_has_its_direction_and_use():
    pins = lef_pins(MIXER_LEF.read_text())
    assert {name: (pin["direction"], pin["use"]) for name, pin in pins.items()} == PINS


@pytest.mark.parametrize("name", SUPPLIES)
def test_supply_pin_has_a_port_on_the_top_metal(name):
    assert TOP_METAL in lef_pins(MIXER_LEF.read_text())[name]["layers"]


def test_placed_mixer_has_access_to_every_pin(tmp_path):
    pins, access = place(MIXER_LEF, tmp_path)
    assert faults(pins, access) == []


def test_supply_pin_under_obstruction_has_no_access(tmp_path):
    buried = tmp_path / "buried.lef"
    buried.write_text(without_port(MIXER_LEF.read_text(), "vss", TOP_METAL))
    with pytest.raises(ReportError, match="DRT-0073"):
        place(buried, tmp_path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ReportError, match="openroad exit"):
        place(tmp_path / "none.lef", tmp_path)


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ReportError, match="not on PATH"):
        place(MIXER_LEF, tmp_path)


# the readers and the judgement

REPORT = "\n".join([f"mixer-pin {name} {direction} {use}" for name, (direction, use) in PINS.items()]
                   + [f"mixer-access {name} Metal2" for name in PINS]
                   + [f"mixer-access {name} {TOP_METAL}" for name in SUPPLIES]
                   + ["mixer-end"])


def test_report_of_every_pin_in_reach_passes():
    assert faults(*read_report(REPORT)) == []


def test_one_access_point_is_enough_and_none_fails():
    pins, access = read_report(REPORT)
    assert access["en"] == ["Metal2"]
    access["en"] = []
    assert faults(pins, access) == ["en has no access point"]


@pytest.mark.parametrize("name", SUPPLIES)
def test_supply_reached_only_below_the_top_metal_fails(name):
    pins, access = read_report(REPORT.replace(f"mixer-access {name} {TOP_METAL}", f"mixer-access {name} TopMetal1"))
    assert faults(pins, access) == [f"{name} has no access point on {TOP_METAL}"]


@pytest.mark.parametrize("old, new, fault", [
    ("mixer-pin vdd INOUT POWER", "mixer-pin vdd INPUT SIGNAL", "vdd reads as INPUT SIGNAL, not INOUT POWER"),
    ("mixer-pin ifn OUTPUT SIGNAL\n", "", "pins"),
])
def test_pin_read_wrongly_or_missing_fails(old, new, fault):
    assert any(found.startswith(fault) for found in faults(*read_report(REPORT.replace(old, new))))


@pytest.mark.parametrize("text", [REPORT.replace("mixer-end", ""), REPORT.replace("Metal2", "Metal2 extra", 1),
                                  REPORT.replace("mixer-pin rfp", "mixer-pinrfp"), ""])
def test_garbled_or_cut_report_fails(text):
    with pytest.raises(ReportError):
        read_report(text)


@pytest.mark.parametrize("old, new", [("  END vss\n", ""), ("    USE GROUND ;\n", "    USE GROUND EXTRA ;\n")])
def test_garbled_lef_pin_fails(old, new):
    with pytest.raises(ReportError):
        lef_pins(MIXER_LEF.read_text().replace(old, new))
