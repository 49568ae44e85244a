import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cusp_cells.build import write_gds

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PINS = ("gp input signal gn input signal dp output signal dn output signal s bidirectional signal "
        "vss bidirectional ground")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return write_gds("diff_pair_n", tmp_path_factory.mktemp("pair"))


def write_lef(gds, pins, folder):
    """views/lef.tcl run on one cell as make lef runs it; the exit status, Magic's output and the LEF if written."""
    magic = shutil.which("magic")
    assert magic is not None, "magic is not on PATH"
    lef = folder / "cell.lef"
    environment = dict(os.environ, GDS=str(gds), CELL=gds.stem, LEF=str(lef), PINS=pins)
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "views" / "lef.tcl")],
                         cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr, lef.read_text() if lef.exists() else None


def test_every_pin_written_with_its_direction_and_use(pair, tmp_path):
    status, output, lef = write_lef(pair, PINS, tmp_path)
    assert status == 0, output
    assert "  PIN dp\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n" in lef
    assert "  PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;\n" in lef


@pytest.mark.parametrize("pins, says", [
    (PINS.replace("dn output signal ", ""), "port dn of diff_pair_n has no class and use in PINS"),
    (PINS + " nosuch input signal", "diff_pair_n has no port nosuch"),
    (PINS.replace("gp input", "gp inptu"), "port gp of diff_pair_n reads back as"),
    (PINS.replace("vss bidirectional ground", "vss bidirectional grund"), "port vss of diff_pair_n reads back as"),
])
def test_pin_left_out_unknown_or_misspelled_writes_no_lef(pair, tmp_path, pins, says):
    status, output, lef = write_lef(pair, pins, tmp_path)
    assert status != 0
    assert says in output
    assert lef is None
