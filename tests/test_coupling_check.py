import pytest

from cusp_cells.checks import coupling
from cusp_cells.checks.coupling import CheckError, check, main, read_couplings, unbalance
from tests import ngspice

PORTS = "vdd vss en rfp rfn lop lon ifp ifn"
# every LO and RF gate net on a device, as in an extracted netlist
DEVICES = """X0 xp gnp vss vss sg13_lv_nmos w=4u l=0.13u
X1 xn gnn vss vss sg13_lv_nmos w=4u l=0.13u
X2 xp gpp vdd vdd sg13_lv_pmos w=4u l=0.13u
X3 xn gpn vdd vdd sg13_lv_pmos w=4u l=0.13u
X4 ifp glp xp vss sg13_lv_nmos w=4u l=0.13u
X5 ifn gln xn vss sg13_lv_nmos w=4u l=0.13u"""


def netlist(tmp_path, capacitors, devices=DEVICES, name="cell.spice"):
    path = tmp_path / name
    lines = [f".subckt gilbert_mixer {PORTS}", devices]
    lines += [f"Cw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(capacitors)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


@pytest.mark.parametrize("value, passes", [(0.399e-15, True), (0.401e-15, False)])
@pytest.mark.parametrize("first, second", [("gln__a_1t0", "gpn__a_2t3"), ("gpn__a_2t3", "gln__a_1t0"),
                                           ("glp", "gnp"), ("gnn__x", "glp__y")])
def test_just_past_the_limit(tmp_path, value, passes, first, second):
    lines, passed = check(netlist(tmp_path, [(first, second, value)]))
    assert passed == passes
    assert main([str(netlist(tmp_path, [(first, second, value)]))]) == (0 if passes else 1)


@pytest.mark.parametrize("p_side, n_side", [(0.9e-15, 0.6e-15), (0.6e-15, 0.9e-15)])
def test_balanced_part_cancels_in_both_orders(tmp_path, p_side, n_side):
    couplings = read_couplings(netlist(tmp_path, [("glp", "gnp", p_side), ("glp", "gnn", n_side)]))
    assert unbalance(couplings, "glp") == pytest.approx(0.3e-15)
    assert check(netlist(tmp_path, [("glp", "gnp", p_side), ("glp", "gnn", n_side)]))[1]


def test_pairs_add(tmp_path):
    """0.2 fF on the NMOS gates and 0.21 fF on the PMOS gates of one LO net are over the limit together."""
    path = netlist(tmp_path, [("lon", "gnn", 0.2e-15), ("gpp", "lon", 0.21e-15)])
    assert unbalance(read_couplings(path), "lon") == pytest.approx(0.41e-15)
    assert not check(path)[1]


def test_pieces_of_a_net_add(tmp_path):
    path = netlist(tmp_path, [("gln__a", "gpn__b", 0.25e-15), ("gpn__c", "gln__d", 0.25e-15)])
    assert unbalance(read_couplings(path), "gln") == pytest.approx(0.5e-15)
    assert not check(path)[1]


def test_coupling_within_one_net_is_ignored(tmp_path):
    assert check(netlist(tmp_path, [("gln__a", "gln__b", 5e-15)]))[1]


@pytest.mark.parametrize("capacitors, devices, reason", [
    ([("glp", "gnp", "0.1f")], DEVICES, "not a number"),
    ([("glp", "gnp", "nan")], DEVICES, "not a capacitance"),
    ([("glp", "gnp", "-1e-16")], DEVICES, "not a capacitance"),
    ([], DEVICES.replace("gpn", "gpx"), "no net gpn"),
    ([], DEVICES.replace("glp", "gla"), "no net glp"),
])
def test_garbled_netlist_fails(tmp_path, capacitors, devices, reason):
    path = netlist(tmp_path, capacitors, devices)
    with pytest.raises(CheckError, match=reason):
        check(path)
    assert main([str(path)]) == 1


def test_short_capacitor_line_fails(tmp_path):
    path = netlist(tmp_path, [])
    path.write_text(path.read_text().replace(".ends", "Cw9 glp gnp\n.ends"))
    with pytest.raises(CheckError, match="without two nodes and a value"):
        check(path)


def test_missing_file_and_cell_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    assert "no such file" in capsys.readouterr().out
    path = tmp_path / "loose.spice"
    path.write_text(DEVICES + "\n")
    with pytest.raises(CheckError, match="no .subckt"):
        check(path)


def test_against_ac_simulation(tmp_path):
    """The summed coupling of two nets in pieces with wiring resistance between them, against the current that an
    AC source on the LO net drives into the grounded RF gate net at 1 MHz."""
    capacitors = [("gln__a", "gpn__a", 0.31e-15), ("gpn__b", "gln__b", 0.17e-15), ("gln__a", "vss", 20e-15),
                  ("gpn__b", "vss", 30e-15), ("gln", "gnn", 0.05e-15)]
    resistors = [("gln", "gln__a", 12), ("gln__a", "gln__b", 30), ("gpn", "gpn__a", 8), ("gpn__a", "gpn__b", 25)]
    wiring = "\n".join(f"Rw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(resistors))
    figure = read_couplings(netlist(tmp_path, capacitors, wiring + "\n" + DEVICES))[("gln", "gpn")]

    network = [f"Cw{index} {first} {second.replace('vss', '0')} {value}"
               for index, (first, second, value) in enumerate(capacitors)]
    deck = tmp_path / "ac.sp"
    deck.write_text("\n".join(["* coupling by AC", wiring, *network, "rgnn gnn 0 1", "vlo gln 0 dc 0 ac 1",
                               "vrf gpn 0 dc 0", ".control", "ac lin 1 1meg 1meg",
                               "let farad = abs(imag(i(vrf)))/(2*pi*1e6)", "print farad", ".endc", ".end"]) + "\n")
    output = ngspice.run(tmp_path / "run", deck)
    assert figure == pytest.approx(0.48e-15)
    assert ngspice.printed(output, "farad") == pytest.approx(figure, rel=0.01)


def test_limit_is_the_layout_rule():
    assert coupling.LIMIT_F == pytest.approx(0.4e-15)
