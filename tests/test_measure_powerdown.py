import re
import tomllib
from pathlib import Path

import pytest

from cusp_cells import simulate
from cusp_cells.build import write_spice
from cusp_cells.measure import powerdown
from cusp_cells.measure.conditions import LO_HZ, LO_PEAK_V
from cusp_cells.measure.table import MeasureError
from tests import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "powerdown.sp"
STOP_S = powerdown.START_S + powerdown.PERIODS / LO_HZ
# the stand-ins load each LO pin with 1 Mohm behind the bench's 50 ohm
GATE_PEAK_V = LO_PEAK_V * 1e6 / (1e6 + 50)

# the power-down rest of the LO bias, as netlisted, and the two pulls to a rail that it replaced
LO_REST = re.compile(r"x(mpd_lo_p|mlo_up|mlo_dn1|mlo_dn2|mpd_lo_n)\n(\+ .*\n)+")
LO_PULL_VDD = "xmpd_lo\n+ vlo en vdd vdd \n+ sg13_lv_pmos\n+ w='1u' l='0.13u' ng='1' m='1' \n"
LO_PULL_VSS = "xmpd_lo\n+ vlo enb vss vss \n+ sg13_lv_nmos\n+ w='0.5u' l='0.13u' ng='1' m='1' \n"

def rating():
    config = tomllib.loads((ROOT / "signoff" / "mixer.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == "oxide_stress")


def quad(columns, level=1.32):
    """A table of len(columns' lists) samples 1 ns apart, every node at level and the bulk at 0 unless given."""
    length = max(len(values) for values in columns.values())
    table = {"time": [index * 1e-9 for index in range(length)]}
    for name in powerdown.COLUMNS[1:]:
        table[name] = columns.get(name, [0.0 if name == powerdown.BULK else level] * length)
    return table


def stress(columns, level=1.32):
    table = quad(columns, level)
    return powerdown.oxide_stress(table, table["time"][0], table["time"][-1])


# synthetic tables

def test_inverted_channel_leaves_the_bulk_out():
    """LO bias at VDD with the gates swinging past threshold: VGB counts only at the low samples."""
    found = stress({"v(xdut.glp)": [1.95, 1.2], "v(xdut.gln)": [1.2, 1.95]})
    assert found.volts == pytest.approx(1.2)
    assert found.term == "vgb"
    assert found.volts < rating()


def test_lo_bias_at_vss_exceeds_the_rating():
    found = stress({"v(xdut.glp)": [-0.37, 0.37], "v(xdut.gln)": [0.37, -0.37], "v(xdut.xp)": [1.315] * 2,
                    "v(xdut.xn)": [1.315] * 2})
    assert found.volts == pytest.approx(1.69)
    assert found.term == "vgd"
    assert found.volts > rating()


@pytest.mark.parametrize("excess", [1e-4, -1e-4])
def test_gate_to_drain_just_past_the_rating(excess):
    limit = rating()
    # the other gate at 1.2 V keeps its own |VGB| below the row
    found = stress({"v(xdut.glp)": [1.32 - limit - excess] * 2, "v(xdut.gln)": [1.2] * 2, "v(xdut.xp)": [1.2] * 2,
                    "v(xdut.xn)": [1.2] * 2})
    assert found.term == "vgd"
    assert (found.volts > limit) == (excess > 0)


@pytest.mark.parametrize("excess", [1e-4, -1e-4])
def test_gate_to_bulk_just_past_the_rating(excess):
    limit = rating()
    gate = limit + excess
    found = stress({"v(xdut.glp)": [gate] * 2, "v(xdut.gln)": [gate - 0.5] * 2}, level=gate - 0.5)
    assert found.term == "vgb"
    assert (found.volts > limit) == (excess > 0)


@pytest.mark.parametrize("high, low, term, volts", [
    (1.59, -0.18, "vgb", 1.59),
    (1.5, -0.27, "vgd", 1.59),
])
def test_larger_of_bulk_and_drain_is_taken(high, low, term, volts):
    found = stress({"v(xdut.glp)": [high, low], "v(xdut.xp)": [1.3] * 2, "v(xdut.xn)": [1.3] * 2})
    assert (found.term, found.volts) == (term, pytest.approx(volts))


# gate, source and drain of each switch, as the lo_quad netlist connects them
WIRING = {
    "ms1": ("v(xdut.glp)", "v(xdut.xp)", "v(ifp)"),
    "ms2": ("v(xdut.gln)", "v(xdut.xp)", "v(ifn)"),
    "ms3": ("v(xdut.gln)", "v(xdut.xn)", "v(ifp)"),
    "ms4": ("v(xdut.glp)", "v(xdut.xn)", "v(ifn)"),
}


@pytest.mark.parametrize("switch", list(WIRING))
@pytest.mark.parametrize("term", ["vgs", "vgd"])
def test_each_switch_and_terminal(switch, term):
    """Only the named switch sees 0.6 V, on the named terminal, and every other switch 0.5 V at most."""
    gate, source, drain = WIRING[switch]
    found = stress({gate: [0.9] * 2, source if term == "vgs" else drain: [1.5] * 2, "v(vss)": [1.0] * 2}, level=1.0)
    assert (found.switch, found.term, found.volts) == (switch, term, pytest.approx(0.6))


@pytest.mark.parametrize("vgs, vgd, counted", [
    (0.5499, 0.3, True),
    (0.5501, 0.3, False),
    (0.3, 0.5499, True),
    (0.3, 0.5501, False),
])
def test_threshold_edge(vgs, vgd, counted):
    """ms1 is judged; the other three switches sit 0.6 V above threshold and read 0.6 V."""
    gate = 1.9
    found = stress({"v(xdut.glp)": [gate] * 2, "v(xdut.gln)": [gate] * 2, "v(xdut.xp)": [gate - vgs] * 2,
                    "v(ifp)": [gate - vgd] * 2}, level=gate - 0.6)
    assert found.volts == pytest.approx(gate if counted else 0.6)


def write_table(folder, columns, rows):
    lines = [" ".join(columns)] + [" ".join(row) for row in rows]
    (folder / powerdown.DATA).write_text("\n".join(lines) + "\n")


def good_rows(stop=150e-9, step=1e-9):
    return [[f"{index * step:.6e}", "-1e-9"] + ["1.32"] * 6 + ["0"] for index in range(int(round(stop / step)) + 1)]


def test_good_table_reads(tmp_path):
    write_table(tmp_path, powerdown.COLUMNS, good_rows())
    figures = powerdown.measure(tmp_path)
    assert figures["idd_ua"] == pytest.approx(1e-3)
    assert figures["oxide_v"] == pytest.approx(1.32)


@pytest.mark.parametrize("case, reason", [
    ("no file", "no such file"),
    ("no bulk", "no column v\\(vss\\)"),
    ("garbled", "not a number"),
    ("not finite", "not finite"),
    ("short", "the run covers"),
    ("time falls", "time does not rise"),
])
def test_bad_powerdown_input_fails(tmp_path, case, reason):
    rows = good_rows()
    columns = list(powerdown.COLUMNS)
    if case == "no bulk":
        columns = columns[:-1]
        rows = [row[:-1] for row in rows]
    elif case == "garbled":
        rows[120][6] = "1.3q"
    elif case == "not finite":
        rows[120][6] = "nan"
    elif case == "short":
        rows = good_rows(stop=120e-9)
    elif case == "time falls":
        rows[120][0], rows[121][0] = rows[121][0], rows[120][0]
    if case != "no file":
        write_table(tmp_path, columns, rows)
    with pytest.raises(MeasureError, match=reason):
        powerdown.measure(tmp_path)


def test_oxide_window_must_be_covered():
    table = quad({"v(xdut.glp)": [1.32] * 3})
    with pytest.raises(MeasureError, match="the run covers"):
        powerdown.oxide_stress(table, 0.0, 3e-9)


def test_direct_decks_share_the_window():
    for deck in ("powerdown_direct.sp", "powerdown_gates.sp"):
        windows = re.findall(r"from=(\S+)n to=(\S+)n", (CASES / deck).read_text())
        assert windows
        for start, stop in windows:
            assert float(start) * 1e-9 == pytest.approx(powerdown.START_S, abs=1e-15)
            assert float(stop) * 1e-9 == pytest.approx(STOP_S, abs=1e-15)


# stand-ins through the bench

def test_powerdown_against_meas_avg_and_hand(tmp_path):
    output = ngspice.run(tmp_path, CASES / "mixer_leaky.sp", BENCH, CASES / "powerdown_direct.sp",
                         CASES / "powerdown_gates.sp")
    figures = powerdown.measure(tmp_path)
    # meas avg reads the window's edges from the raw points, so the 12 uA LO ripple leaves it a few nA off
    assert figures["idd_ua"] == pytest.approx(-ngspice.printed(output, "idd_direct") * 1e6, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(1.5, abs=0.001)

    # the gates swing 0.4 V about VDD and never reach threshold, so the gate peak against the bulk is the figure
    peak = max(ngspice.printed(output, "glp_peak"), ngspice.printed(output, "gln_peak"))
    assert figures["oxide_v"] == pytest.approx(1.2 + GATE_PEAK_V, abs=0.002)
    assert figures["oxide_v"] == pytest.approx(peak, abs=0.002)


def test_lo_bias_at_vss_stand_in(tmp_path):
    output = ngspice.run(tmp_path, CASES / "mixer_lo_vss.sp", BENCH, CASES / "powerdown_gates.sp", vdd=1.32)
    table = powerdown.read_table(tmp_path / powerdown.DATA, powerdown.COLUMNS)
    found = powerdown.oxide_stress(table, powerdown.START_S, STOP_S)
    trough = min(ngspice.printed(output, "glp_trough"), ngspice.printed(output, "gln_trough"))
    assert found.term == "vgd"
    assert found.volts == pytest.approx(1.32 + GATE_PEAK_V, abs=0.002)
    assert found.volts == pytest.approx(1.32 - trough, abs=0.002)
    assert powerdown.measure(tmp_path)["oxide_v"] > rating()


# the schematic at ff_hot, as it is and with the LO bias pulled to either rail in power-down

def pulled(text, pull):
    """The netlist with the LO bias's rest stack replaced by one pull to a rail."""
    blocks = [match.group(0) for match in LO_REST.finditer(text)]
    assert len(blocks) == 5, blocks
    text = text.replace(blocks[0], pull)
    for block in blocks[1:]:
        text = text.replace(block, "")
    return text


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("powerdown_schematic")
    netlist = write_spice("gilbert_mixer", folder)
    text = netlist.read_text()
    variants = {"rest": netlist}
    for name, pull in (("lo_vdd", LO_PULL_VDD), ("lo_vss", LO_PULL_VSS)):
        variants[name] = folder / f"gilbert_mixer_{name}.spice"
        variants[name].write_text(pulled(text, pull))

    limits = tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "ff_hot")
    header = simulate.header(corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"])
    runs = {}
    for name, path in variants.items():
        run = folder / name
        output = simulate.run(run, f"powerdown with {name} at ff_hot", header, f".include {path}",
                              simulate.body(BENCH), simulate.body(CASES / "powerdown_gates.sp"))
        table = powerdown.read_table(run / powerdown.DATA, powerdown.COLUMNS)
        runs[name] = (output, table, powerdown.oxide_stress(table, powerdown.START_S, STOP_S), corner["vdd"])
    return runs


def test_schematic_meets_the_rating(schematic_runs):
    output, _, found, vdd = schematic_runs["rest"]
    trough = min(ngspice.printed(output, "glp_trough"), ngspice.printed(output, "gln_trough"))
    peak = max(ngspice.printed(output, "glp_peak"), ngspice.printed(output, "gln_peak"))
    assert found.volts <= rating()
    assert peak < rating() and vdd - trough < rating()


def test_schematic_lo_bias_at_vdd_reads_the_gate_peak(schematic_runs):
    """The gates swing around VDD with the channel below threshold, so the figure is their peak against VSS."""
    output, table, found, _ = schematic_runs["lo_vdd"]
    below = powerdown.oxide_stress(table, powerdown.START_S, STOP_S, threshold=-10.0)
    peak = max(ngspice.printed(output, "glp_peak"), ngspice.printed(output, "gln_peak"))
    assert below.volts < powerdown.THRESHOLD_V
    assert found.term == "vgb"
    assert found.volts == pytest.approx(peak, abs=0.002)
    assert found.volts > rating()


def test_schematic_lo_bias_at_vss_exceeds_the_rating(schematic_runs):
    output, table, found, vdd = schematic_runs["lo_vss"]
    trough = min(ngspice.printed(output, "glp_trough"), ngspice.printed(output, "gln_trough"))
    assert found.term == "vgd"
    assert found.volts == pytest.approx(vdd - trough, abs=0.002)
    assert found.volts > rating()
