from dataclasses import replace
from pathlib import Path

from cusp_cells import design
from cusp_cells.build import write_gds, write_spice
from cusp_cells.cells import CELLS
from cusp_cells.schematics.mixer import PORTS

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def test_revision_a_netlist_is_unchanged(tmp_path):
    """The signed-off cell keeps the netlist it was signed off with, whatever revision B adds to the generator."""
    built = write_spice("gilbert_mixer", tmp_path).read_text()
    assert built == (CASES / "gilbert_mixer_revision_a.spice").read_text()


def test_revision_b_is_a_schematic_of_its_own(tmp_path):
    cell = CELLS["gilbert_mixer_b"]
    assert cell.ports == PORTS
    assert cell.layout is None
    text = write_spice("gilbert_mixer_b", tmp_path).read_text()
    assert ".SUBCKT gilbert_mixer_b\n+ vdd vss en rfp rfn lop lon ifp ifn \n" in text
    owned = [line.split()[1] for line in text.splitlines() if line.startswith(".SUBCKT")]
    assert all(name == "gilbert_mixer_b" or name.startswith("gilbert_mixer_b_") for name in owned)
    with pytest.raises(Exception, match="no layout generator"):
        write_gds("gilbert_mixer_b", tmp_path)


def test_revision_a_fields_are_the_defaults():
    assert design.MIXER.rf_couplings == (design.COUPLING, design.COUPLING)
    assert design.MIXER.rf_gate_r == design.MIXER.bias_r
    assert replace(design.MIXER, gate_r=(1.0, 2.0)).rf_gate_r == (1.0, 2.0)
