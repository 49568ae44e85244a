import math
from pathlib import Path

import pytest

from benches import prelayout, revision_b
from cusp_cells import design
from cusp_cells.measure.conditions import LO_HZ
from cusp_cells.measure.table import MeasureError

STEP = 10e-12


def quad_table(drops, start=40e-9, stop=160e-9, lo=0.35, bias=0.75):
    """Gates swinging about the LO bias, quad nodes that follow the higher gate less 0.4 V, and IF pins each
    drops[switch] above the source of the switch whose gate is at its peak."""
    table = {name: [] for name in ["time", *revision_b.HEADROOM_PROBES]}
    steps = int(round((stop - start) / STEP))
    for index in range(steps):
        moment = start + index * STEP
        phase = math.sin(2 * math.pi * LO_HZ * moment)
        glp, gln = bias + lo * phase, bias - lo * phase
        node = max(glp, gln) - 0.4
        # ifp sits above xp by ms1's drop while glp is high and above xn by ms3's drop while gln is high
        high = phase >= 0
        table["time"].append(moment)
        table["v(xdut.glp)"].append(glp)
        table["v(xdut.gln)"].append(gln)
        table["v(xdut.xp)"].append(node)
        table["v(xdut.xn)"].append(node)
        table["v(ifp)"].append(node + (drops["ms1"] if high else drops["ms3"]))
        table["v(ifn)"].append(node + (drops["ms4"] if high else drops["ms2"]))
    return table


def test_headroom_against_known_drops():
    found = revision_b.headroom(quad_table({"ms1": 0.30, "ms2": 0.25, "ms3": 0.20, "ms4": 0.35}))
    assert found["switch_vds_v"] == pytest.approx(0.20, abs=1e-9)
    assert found["worst_switch"] == "ms3"
    assert found["ms1_vds_v"] == pytest.approx(0.30, abs=1e-9)
    # the nodes follow the higher gate: bias - 0.4 plus the mean of |sin| times 0.35
    assert found["quad_mean_v"] == pytest.approx(0.35 + 0.35 * 2 / math.pi, abs=2e-3)
    assert found["quad_max_v"] == pytest.approx(0.70, abs=1e-3)


@pytest.mark.parametrize("drops, worst", [
    ({"ms1": 0.149, "ms2": 0.151, "ms3": 0.2, "ms4": 0.2}, "ms1"),
    ({"ms1": 0.151, "ms2": 0.149, "ms3": 0.2, "ms4": 0.2}, "ms2"),
])
def test_headroom_takes_the_least_in_either_order(drops, worst):
    found = revision_b.headroom(quad_table(drops))
    assert found["worst_switch"] == worst
    assert found["switch_vds_v"] == pytest.approx(0.149, abs=1e-9)


def test_headroom_refuses_a_missing_probe():
    table = quad_table({"ms1": 0.3, "ms2": 0.3, "ms3": 0.3, "ms4": 0.3})
    del table["v(xdut.gln)"]
    with pytest.raises(MeasureError, match="lacks v\\(xdut.gln\\)"):
        revision_b.headroom(table)


def test_headroom_refuses_a_window_outside_the_run():
    table = quad_table({"ms1": 0.3, "ms2": 0.3, "ms3": 0.3, "ms4": 0.3}, start=40e-9, stop=60e-9)
    with pytest.raises(MeasureError, match="samples in the LO period"):
        revision_b.headroom(table)


def test_headroom_body_sets_the_lo_level():
    text = revision_b.headroom_body(0.566)
    assert ".param lo_vpk=0.566" in text and ".param lo_vpk=0.4" not in text
    assert f"wrdata {revision_b.HEADROOM_DATA} " + " ".join(revision_b.HEADROOM_PROBES) in text


def test_array_library_holds_the_b_couplings(tmp_path):
    path = prelayout.array_library(design.MIXER_B, tmp_path)
    text = path.read_text()
    coupling_n, coupling_p = design.MIXER_B.rf_couplings
    assert f'name = "{prelayout.ARRAYS_B["cn"]}"' in text
    assert f"unit_side = {coupling_n.unit_side}" in text and f"unit_side = {coupling_p.unit_side}" in text
    assert 'assignment = [["p", "p", "n", "n"], ["p", "p", "n", "n"], ["p", "p", "n", "n"], ["p", "p", "n", "n"]]' \
        in text


NETLIST = """* mixer
.SUBCKT gilbert_mixer_b_quad
+ a
.ENDS

.SUBCKT gilbert_mixer_b
+ vdd vss xp
xq a gilbert_mixer_b_quad
.ENDS
"""


def test_revision_b_is_renamed_for_the_benches(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(NETLIST)
    lines = prelayout.annotated(path, {("vss", "xp"): 2e-15}, "gilbert_mixer_b").splitlines()
    assert ".SUBCKT gilbert_mixer" in lines and ".SUBCKT gilbert_mixer_b" not in lines
    assert ".SUBCKT gilbert_mixer_b_quad" in lines and "xq a gilbert_mixer_b_quad" in lines
    assert "cwire0 vss xp 2.0000e-15" in lines


def test_a_netlist_holding_both_revisions_fails(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(NETLIST + NETLIST.replace("gilbert_mixer_b", "gilbert_mixer"))
    with pytest.raises(prelayout.StudyError, match="holds gilbert_mixer as well"):
        prelayout.annotated(path, {}, "gilbert_mixer_b")


def test_compact_routes_are_short():
    routes = {net: length for net, _, length, _, _ in prelayout.ROUTES_B}
    assert routes["xp"] == routes["xn"] == 15.0
    assert routes["gpp"] < dict((net, length) for net, _, length, _, _ in prelayout.ROUTES)["gpp"]


def test_tilt_body_loads_the_if():
    text = revision_b.tilt_body("5p", "10k")
    assert "cifp ifp 0 5p" in text and "cifn ifn 0 5p" in text and "rifd ifp ifn 10k" in text
    assert "cifp ifp 0 1p" not in text


def test_held_preset(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(NETLIST.replace("gilbert_mixer_b", "gilbert_mixer"))
    text = revision_b.held(path, tmp_path).read_text()
    assert "vhold_dl dl vss 0\nvhold_dm dm vdd 0\n.ENDS" in text
    path.write_text("* no mixer\n")
    # revision_b imports the study module by its own path, so its error class is that module's
    with pytest.raises(revision_b.prelayout.StudyError, match="no subcircuit gilbert_mixer"):
        revision_b.held(path, tmp_path)


def test_bench_names_follow_the_configuration():
    assert prelayout.bench_names() == ["conversion", "twotone", "enable", "powerdown", "offset", "flatness", "ripple"]


def test_ripple_transfer_against_known_phasors():
    """A supply of 10 mV at 10 MHz and nodes of known gain and phase read back as those ratios."""
    table = {name: [] for name in ["time", *revision_b.RIPPLE_PROBES]}
    for index in range(int(round(120e-9 / STEP))):
        moment = 90e-9 + index * STEP
        angle = 2 * math.pi * 10e6 * moment
        ripple = 0.01 * math.sin(angle)
        table["time"].append(moment)
        table["v(vdd)"].append(1.2 + ripple)
        table["v(ifp)"].append(0.85 + 2.5 * 0.01 * math.sin(angle + math.radians(60)) + 1e-4 * math.sin(angle))
        table["v(ifn)"].append(0.85 + 2.5 * 0.01 * math.sin(angle + math.radians(60)) - 1e-4 * math.sin(angle))
        table["v(xdut.gpp)"].append(0.65 + ripple - 0.5 * ripple)
        table["v(xdut.m)"].append(0.65 + 0.7 * ripple)
        table["v(xdut.nbias)"].append(0.55 + 0.05 * 0.01 * math.sin(angle - math.radians(20)))
        table["v(xdut.cmo)"].append(0.7 + ripple)
    found = revision_b.ripple_transfer(table)
    assert abs(found["if_cm"]) == pytest.approx(2.5, rel=1e-3)
    assert math.degrees(math.atan2(found["if_cm"].imag, found["if_cm"].real)) == pytest.approx(60, abs=0.1)
    assert abs(found["if_diff"]) == pytest.approx(0.02, rel=1e-3)
    assert abs(found["vsg_gpp"]) == pytest.approx(0.5, rel=1e-3)
    assert abs(found["vsg_m"]) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(math.atan2(found["nbias"].imag, found["nbias"].real)) == pytest.approx(-20, abs=0.1)
    assert abs(found["vsg_cmo"]) < 1e-6


def test_ripple_transfer_refuses_a_quiet_supply():
    table = {name: [] for name in ["time", *revision_b.RIPPLE_PROBES]}
    for index in range(int(round(120e-9 / STEP))):
        table["time"].append(90e-9 + index * STEP)
        for name in revision_b.RIPPLE_PROBES:
            table[name].append(1.0)
    with pytest.raises(MeasureError, match="no ripple on vdd"):
        revision_b.ripple_transfer(table)
