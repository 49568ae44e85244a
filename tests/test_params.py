import pytest

from cusp_cells.layouts.mirror import unit_order
from cusp_cells.params import MimParams, MirrorParams, PairParams, QuadParams, RingParams, SizeError, top_plate_width


def pair(**changes):
    values = dict(device="nmos", finger_w=4.0, length=0.13, fingers_per_side=8, dummies_per_end=1)
    values.update(changes)
    return PairParams(**values)


def test_starting_sizes_are_accepted():
    assert pair().width == 32.0
    assert pair(device="pmos", finger_w=3.0, fingers_per_side=16).unit_fingers == 4


@pytest.mark.parametrize("finger_w", [0.15, 0.29, 0.30, 0.305, 5.0])
def test_fingers_the_kit_can_draw(finger_w):
    assert pair(finger_w=finger_w).finger_w == finger_w


@pytest.mark.parametrize("finger_w, reason", [
    (0.145, "under the kit minimum"),
    (0.295, "not a multiple of 10 nm"),
    (0.255, "not a multiple of 10 nm"),
    (4.002, "off the 5 nm grid"),
])
def test_fingers_the_kit_cannot_draw(finger_w, reason):
    with pytest.raises(SizeError, match=reason):
        pair(finger_w=finger_w)


@pytest.mark.parametrize("length, reason", [(0.125, "under the kit minimum"), (0.1325, "off the 5 nm grid")])
def test_bad_lengths(length, reason):
    with pytest.raises(SizeError, match=reason):
        pair(length=length)


@pytest.mark.parametrize("fingers", [0, -4])
def test_no_fingers(fingers):
    with pytest.raises(SizeError, match="must be positive"):
        pair(fingers_per_side=fingers)


@pytest.mark.parametrize("fingers", [2, 6, 9])
def test_split_that_breaks_the_centroid(fingers):
    with pytest.raises(SizeError, match="cannot share a centroid"):
        pair(fingers_per_side=fingers)


def test_negative_dummies():
    with pytest.raises(SizeError, match="cannot be negative"):
        pair(dummies_per_end=-1)
    assert pair(dummies_per_end=0).dummies_per_end == 0


def test_unknown_device():
    with pytest.raises(SizeError, match="not one of"):
        pair(device="npn13G2")


def test_ring_kinds_and_widths():
    assert RingParams(kind="p").supply == "vss"
    assert RingParams(kind="n").supply == "vdd"
    assert RingParams(kind="p", width=0.66, contact_rows=2).width == 0.66
    with pytest.raises(SizeError, match="holds fewer than 2 contact rows"):
        RingParams(kind="p", width=0.655, contact_rows=2)
    with pytest.raises(SizeError, match="neither"):
        RingParams(kind="x")
    with pytest.raises(SizeError, match="at least one contact row"):
        RingParams(kind="n", contact_rows=0)


def mirror_params(**changes):
    values = dict(device="pmos", finger_w=4.0, length=0.5, ratios=(1, 1, 2, 1), dummies_per_end=1)
    values.update(changes)
    return MirrorParams(**values)


def test_mirror_groups_and_sizes():
    params = mirror_params()
    assert params.groups == ["ref", "out1", "out2", "out3"]
    assert [params.fingers(group) for group in params.groups] == [4, 4, 8, 4]
    assert params.width("out2") == 32.0


@pytest.mark.parametrize("ratios, reason", [
    ((1,), "at least one output"),
    ((1, 0), "not a positive whole number"),
    ((1, -2), "not a positive whole number"),
    ((1, 1.5), "not a positive whole number"),
])
def test_mirror_ratios_refused(ratios, reason):
    with pytest.raises(SizeError, match=reason):
        mirror_params(ratios=ratios)


def test_mirror_single_finger_units():
    params = mirror_params(finger_w=8.0, unit_fingers=1)
    assert [params.fingers(group) for group in params.groups] == [2, 2, 4, 2]
    assert params.width("out2") == 32.0


@pytest.mark.parametrize("unit_fingers", [0, 3, 1.0])
def test_mirror_unit_fingers_refused(unit_fingers):
    with pytest.raises(SizeError, match="one finger or two fingers"):
        mirror_params(unit_fingers=unit_fingers)


def test_mirror_sizes_refused():
    with pytest.raises(SizeError, match="not a multiple of 10 nm"):
        mirror_params(finger_w=0.255)
    with pytest.raises(SizeError, match="cannot be negative"):
        mirror_params(dummies_per_end=-1)


@pytest.mark.parametrize("ratios, order", [
    ((1, 1, 2, 1), ["out2", "out3", "out1", "out2", "ref", "ref", "out2", "out1", "out3", "out2"]),
    ((1, 1), ["out1", "ref", "ref", "out1"]),
    ((2, 1), ["out1", "ref", "ref", "ref", "ref", "out1"]),
])
def test_mirror_order_is_a_palindrome_around_the_reference(ratios, order):
    assert unit_order(mirror_params(ratios=ratios)) == order



def test_quad_sizes():
    quad = QuadParams(finger_w=4.0, length=0.13, fingers_per_switch=4)
    assert quad.width == 16.0 and quad.unit_fingers == 1
    with pytest.raises(SizeError, match="cannot share a centroid"):
        QuadParams(finger_w=4.0, length=0.13, fingers_per_switch=6)
    with pytest.raises(SizeError, match="must be positive"):
        QuadParams(finger_w=4.0, length=0.13, fingers_per_switch=0)
    with pytest.raises(SizeError, match="not a multiple of 10 nm"):
        QuadParams(finger_w=0.295, length=0.13, fingers_per_switch=4)
    with pytest.raises(SizeError, match="under the kit minimum"):
        QuadParams(finger_w=4.0, length=0.125, fingers_per_switch=4)


def mim_params(**changes):
    values = dict(unit_side=9.0, rows=4, columns=4, assignment=("pnnp", "nppn", "pnnp", "nppn"), dummy_rings=1)
    values.update(changes)
    return MimParams(**values)


def test_mim_groups_and_ports():
    params = mim_params()
    assert params.groups == ["p", "n"]
    assert params.units("p") == params.units("n") == 8
    assert params.ports == ["tp", "tn", "bp", "bn", "vss"]
    assert mim_params(dummy_rings=0).ports == ["tp", "tn", "bp", "bn"]
    assert mim_params(assignment=(("p", "n", "n", "p"),) * 2 + (("n", "p", "p", "n"),) * 2).units("n") == 8


@pytest.mark.parametrize("assignment", [
    ("ppnn", "ppnn", "nnpp", "nnpp"),
    ("pppp", "pnnp", "pnnp", "pppp"),
    ("nppn", "pppp", "pppp", "nppn"),
])
def test_mim_common_centroid_patterns(assignment):
    params = mim_params(assignment=assignment)
    assert sorted(params.groups) == ["n", "p"] and not params.split


@pytest.mark.parametrize("rows, columns, assignment", [
    (4, 4, ("ppnn",) * 4),
    (4, 5, ("pp.nn",) * 4),
    (4, 4, ("nnpp",) * 4),
    (2, 6, ("pp..nn", "p....n")),
    (3, 2, ("pn", "pn", "pn")),
])
def test_mim_split_patterns(rows, columns, assignment):
    params = mim_params(rows=rows, columns=columns, assignment=assignment)
    assert params.split
    first, second = params.groups
    assert params.units(first) == params.units(second)
    assert all(column < (columns - 1) / 2 for _, column in params.places(first))
    assert all(column > (columns - 1) / 2 for _, column in params.places(second))


@pytest.mark.parametrize("side, reason", [
    (1.135, "under the kit minimum of 1.14 um"),
    (1.14, "too narrow for 2 TopMetal2 buses"),
    (6.175, "too narrow for 2 TopMetal2 buses"),
    (9.002, "off the 5 nm grid"),
    (75.5, "over the kit maximum of 75.0 um"),
])
def test_mim_sides_refused(side, reason):
    with pytest.raises(SizeError, match=reason):
        mim_params(unit_side=side)


def test_mim_smallest_side_for_two_groups():
    assert top_plate_width(9.0) == 8.82
    assert top_plate_width(6.18) == 6.3
    assert mim_params(unit_side=6.18).unit_side == 6.18
    with pytest.raises(SizeError, match="too narrow for 3 TopMetal2 buses"):
        mim_params(unit_side=9.0, rows=3, columns=3, assignment=("aba", "ccc", "aba"))
    assert mim_params(unit_side=10.0, rows=3, columns=3, assignment=("aba", "ccc", "aba")).groups == ["a", "b", "c"]


@pytest.mark.parametrize("changes, reason", [
    (dict(rows=3), "the assignment matrix is 4 x 4, not 3 x 4"),
    (dict(columns=5), "the assignment matrix is 4 x 4, not 4 x 5"),
    (dict(assignment=("pnnp", "npp", "pnnp", "nppn")), "the assignment matrix is 4 x 3/4, not 4 x 4"),
    (dict(rows=0, columns=0, assignment=()), "holds no unit"),
    (dict(assignment=("pnpn", "pnpn", "pnpn", "pnpn")), "group 'p' is not common-centroid: its centroid is at row 1.5, column 1"),
    (dict(assignment=("pnpn", "pnpn", "pnpn", "pnpn")), "because group 'p' has units on both sides of the vertical axis"),
    (dict(assignment=("pnnp", "nppn", "pnnp", "npnp")), "is not common-centroid"),
    (dict(assignment=("ppnn", "ppnn", "ppnn", "p.n.")), "row 3, column 0 holds 'p' and its mirror image at column 3 holds "
                                                        "'.', not 'n'"),
    (dict(assignment=("pp.n", "ppnn", "ppnn", "ppnn")), "row 0, column 1 holds 'p' and its mirror image at column 2 holds "
                                                        "'.', not 'n'"),
    (dict(assignment=("ppnn", "p.nn", "ppn.", "ppnn")), "row 1, column 1 holds '.' and its mirror image at column 2 holds "
                                                        "'n', not '.'"),
    (dict(columns=3, assignment=("pnn", "pnn", "pnn", "pnn")), "because group 'n' has units on the vertical axis"),
    (dict(assignment=("aabb", "aabb", "ccdd", "ccdd")), "because it holds 4 groups, not two"),
    (dict(assignment=("ppnn",) * 4, dummy_rings=0), "a split array needs a dummy ring to tie its shield to vss"),
    (dict(columns=5, assignment=("pp.nn",) * 4, dummy_rings=0), "dummy units inside the array need a dummy ring"),
    (dict(rows=3, columns=3, unit_side=10.0, assignment=("aba", "b.b", "aba")),
     "the dummy at row 1, column 1 is not joined to the dummy ring"),
    (dict(assignment=("pppp",) * 4), "at least two groups, not 1"),
    (dict(rows=2, columns=2, assignment=(("P", "n"), ("n", "P"))), "group name 'P' is not a valid port name"),
    (dict(rows=2, columns=2, assignment=(("2p", "n"), ("n", "2p"))), "group name '2p' is not a valid port name"),
    (dict(rows=2, columns=2, assignment=(("t-p", "n"), ("n", "t-p"))), "group name 't-p' is not a valid port name"),
    (dict(rows=2, columns=2, assignment=((None, "n"), ("n", None))), "group name None is not a valid port name"),
    (dict(rows=2, columns=2, assignment=(("-", "n"), ("n", "-"))), "group name '-' is not a valid port name"),
    (dict(assignment=("....",) * 4), "at least two groups, not 0"),
    (dict(dummy_rings=-1), "dummy rings cannot be negative"),
])
def test_mim_arrays_refused(changes, reason):
    with pytest.raises(SizeError, match=reason):
        mim_params(**changes)
