from pathlib import Path

import pytest

from benches import prelayout

CASES = Path(__file__).resolve().parent / "cases"
PAIR_PORTS = prelayout.PRIMITIVES["mn1"][1]


def test_extracted_capacitance_by_mixer_net():
    caps = prelayout.extracted_caps(CASES / "extracted_pair.spice", PAIR_PORTS)
    expected = {("xn", "xp"): 3.0e-15, ("vss", "xp"): 4.5e-15, ("vss", "xn"): 3.0e-15, ("gnn", "gnp"): 6.0e-15,
                ("gnp", "xp"): 1.5e-15}
    assert caps.keys() == expected.keys()
    for key, value in expected.items():
        assert caps[key] == pytest.approx(value, rel=1e-9)


def test_node_of_no_port_fails(tmp_path):
    text = (CASES / "extracted_pair.spice").read_text().replace("Cw7 s vss", "Cw7 stray vss")
    path = tmp_path / "pair.spice"
    path.write_text(text)
    with pytest.raises(prelayout.StudyError, match="node stray belongs to no port"):
        prelayout.extracted_caps(path, PAIR_PORTS)


def test_port_without_mixer_net_fails():
    ports = {port: net for port, net in PAIR_PORTS.items() if port != "dn"}
    with pytest.raises(prelayout.StudyError, match="ports dn have no mixer net"):
        prelayout.extracted_caps(CASES / "extracted_pair.spice", ports)


@pytest.mark.parametrize("text, reason", [
    ("* empty\n", "no .subckt line"),
    (".subckt diff_pair_n gp gn dp dn s vss\nCw0 dp\n.ends\n", "unreadable capacitor line"),
])
def test_garbled_extraction_fails(tmp_path, text, reason):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    with pytest.raises(prelayout.StudyError, match=reason):
        prelayout.extracted_caps(path, PAIR_PORTS)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(prelayout.StudyError, match="is missing"):
        prelayout.estimate(tmp_path)


def test_route_against_hand_value():
    """Metal3 of 60 um by 1 um beside its twin at 2 um, from the kit's nominal Metal3 values (11.994 aF/um2 area,
    31.352 aF/um perimeter, 37.679 aF/um sidewall with a -0.045 um offset)."""
    caps = prelayout.route_caps([("xp", "metal3", 60.0, 1.0, ("xn", 2.0))])
    assert caps[("vss", "xp")] == pytest.approx(60 * (1.0 * 11.994 + 2 * 31.352) * 1e-18, rel=1e-6)
    assert caps[("xn", "xp")] == pytest.approx(60 * 37.679 / (2.0 - 0.045) * 1e-18, rel=1e-6)


def test_route_on_unknown_layer_fails():
    with pytest.raises(prelayout.StudyError, match="no capacitance for metal9"):
        prelayout.route_caps([("xp", "metal9", 10.0, 1.0, None)])


NETLIST = """* mixer
.SUBCKT other
+ a
.ENDS

.SUBCKT gilbert_mixer
+ vdd vss xp
r1 xp vss 1k
.ENDS
"""


def test_capacitors_go_inside_the_mixer(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(NETLIST)
    lines = prelayout.annotated(path, {("vss", "xp"): 2e-15, ("xn", "xp"): 1e-15}).splitlines()
    ends = [index for index, line in enumerate(lines) if line == ".ENDS"]
    assert lines[ends[1] - 2:ends[1]] == ["cwire0 vss xp 2.0000e-15", "cwire1 xn xp 1.0000e-15"]
    assert lines[ends[0] - 1] == "+ a"


def test_netlist_without_mixer_fails(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(NETLIST.replace("gilbert_mixer", "mixer"))
    with pytest.raises(prelayout.StudyError, match="no subcircuit gilbert_mixer"):
        prelayout.annotated(path, {})
