import dataclasses
import re
from pathlib import Path

import pytest

from cusp_cells.layouts.mirror import unit_order
from cusp_cells.params import (ARRAY_MAX, FINGER_MAX, FINGERS_MAX, LENGTH_MAX, MIM_SIDE_MAX, OUTPUTS_MAX, RATIO_MAX,
                               RING_WIDTH_MAX, MimParams, MirrorParams, PairParams, QuadParams, RingParams, SizeError,
                               top_plate_width)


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


# types and generator maxima

NAN = float("nan")
INF = float("inf")


@pytest.mark.parametrize("changes, reason", [
    (dict(fingers_per_side=8.0), "fingers_per_side must be a whole number, not 8.0"),
    (dict(fingers_per_side="8"), "fingers_per_side must be a whole number, not '8'"),
    (dict(fingers_per_side=True), "fingers_per_side must be a whole number, not True"),
    (dict(finger_w="4"), "finger_w must be a number, not '4'"),
    (dict(finger_w=None), "finger_w must be a number, not None"),
    (dict(finger_w=NAN), "finger_w must be finite, not nan"),
    (dict(finger_w=INF), "finger_w must be finite, not inf"),
    (dict(finger_w=-INF), "finger_w must be finite, not -inf"),
    (dict(length=NAN), "length must be finite, not nan"),
    (dict(length="0.13"), "length must be a number"),
    (dict(dummies_per_end=1.0), "dummies_per_end must be a whole number"),
    (dict(device=["nmos"]), "device ['nmos'] is not one of"),
    (dict(finger_w=-4.0), "under the kit minimum"),
    (dict(length=-0.13), "under the kit minimum"),
])
def test_pair_inputs_refused(changes, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        pair(**changes)


@pytest.mark.parametrize("field, inside, past, reason", [
    ("finger_w", FINGER_MAX, FINGER_MAX + 0.005, "finger width 16.005 um is over the generator maximum of 16 um"),
    ("length", LENGTH_MAX, LENGTH_MAX + 0.005, "length 10.005 um is over the generator maximum of 10 um"),
    ("fingers_per_side", FINGERS_MAX, FINGERS_MAX + 1, "fingers_per_side 65 are over the generator maximum of 64"),
])
def test_pair_maxima(field, inside, past, reason):
    assert getattr(pair(**{field: inside}), field) == inside
    with pytest.raises(SizeError, match=re.escape(reason)):
        pair(**{field: past})


def quad(**changes):
    values = dict(finger_w=4.0, length=0.13, fingers_per_switch=4, dummies_per_end=1)
    values.update(changes)
    return QuadParams(**values)


@pytest.mark.parametrize("changes, reason", [
    (dict(fingers_per_switch=4.0), "fingers_per_switch must be a whole number, not 4.0"),
    (dict(fingers_per_switch="4"), "fingers_per_switch must be a whole number, not '4'"),
    (dict(finger_w=NAN), "finger_w must be finite"),
    (dict(length=INF), "length must be finite"),
    (dict(fingers_per_switch=FINGERS_MAX + 1), "over the generator maximum of 64"),
    (dict(finger_w=FINGER_MAX + 0.005), "over the generator maximum of 16 um"),
    (dict(length=LENGTH_MAX + 0.005), "over the generator maximum of 10 um"),
    (dict(fingers_per_switch=-4), "must be positive"),
])
def test_quad_inputs_refused(changes, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        quad(**changes)


def test_quad_maxima_accepted():
    params = quad(finger_w=FINGER_MAX, length=LENGTH_MAX, fingers_per_switch=FINGERS_MAX)
    assert params.width == 1024.0


@pytest.mark.parametrize("changes, reason", [
    (dict(ratios=(1,) + (RATIO_MAX + 1,)), "ratio 9 is over the generator maximum of 8"),
    (dict(ratios=(RATIO_MAX + 1, 1)), "ratio 9 is over the generator maximum of 8"),
    (dict(ratios=(1,) * (OUTPUTS_MAX + 2)), "9 outputs are over the generator maximum of 8"),
    (dict(ratios=(1, True)), "ratio True is not a positive whole number"),
    (dict(ratios=(1, 2.0)), "ratio 2.0 is not a positive whole number"),
    (dict(ratios=(1, NAN)), "ratio nan is not a positive whole number"),
    (dict(ratios="11"), "ratios must be a tuple of whole numbers, not '11'"),
    (dict(ratios=2), "ratios must be a tuple of whole numbers, not 2"),
    (dict(unit_fingers=True), "not True"),
    (dict(finger_w=INF), "finger_w must be finite"),
    (dict(finger_w=FINGER_MAX + 0.005), "over the generator maximum of 16 um"),
    (dict(length=LENGTH_MAX + 0.005), "over the generator maximum of 10 um"),
    (dict(dummies_per_end="1"), "dummies_per_end must be a whole number"),
])
def test_mirror_inputs_refused(changes, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        mirror_params(**changes)


def test_mirror_maxima_accepted():
    params = mirror_params(finger_w=FINGER_MAX, length=LENGTH_MAX, ratios=(RATIO_MAX,) * (OUTPUTS_MAX + 1))
    assert len(params.groups) == OUTPUTS_MAX + 1
    assert params.fingers("out8") == 32


@pytest.mark.parametrize("changes, reason", [
    (dict(width=NAN), "width must be finite, not nan"),
    (dict(width=INF), "width must be finite, not inf"),
    (dict(width="1"), "width must be a number, not '1'"),
    (dict(contact_rows=2.0), "contact_rows must be a whole number, not 2.0"),
    (dict(kind=None), "ring kind None is neither"),
    (dict(width=RING_WIDTH_MAX + 0.005), "ring width 5.005 um is over the generator maximum of 5 um"),
    (dict(width=-1.0), "holds fewer than 2 contact rows"),
])
def test_ring_inputs_refused(changes, reason):
    values = dict(kind="p", width=1.0, contact_rows=2)
    values.update(changes)
    with pytest.raises(SizeError, match=re.escape(reason)):
        RingParams(**values)


def test_ring_maximum_accepted():
    assert RingParams(kind="n", width=RING_WIDTH_MAX, contact_rows=14).width == RING_WIDTH_MAX
    with pytest.raises(SizeError, match="holds fewer than 15 contact rows"):
        RingParams(kind="n", width=RING_WIDTH_MAX, contact_rows=15)


def checkerboard(rows, columns):
    return tuple("".join("pn"[(row + column) % 2] for column in range(columns)) for row in range(rows))


@pytest.mark.parametrize("changes, reason", [
    (dict(unit_side=NAN), "unit_side must be finite, not nan"),
    (dict(unit_side=INF), "unit_side must be finite, not inf"),
    (dict(unit_side="9"), "unit_side must be a number, not '9'"),
    (dict(unit_side=-9.0), "under the kit minimum"),
    (dict(rows=4.0), "rows must be a whole number, not 4.0"),
    (dict(columns="4"), "columns must be a whole number, not '4'"),
    (dict(dummy_rings=1.0), "dummy_rings must be a whole number, not 1.0"),
    (dict(rows=-4), "holds no unit"),
    (dict(assignment=None), "the assignment must be rows of group names, not None"),
    (dict(assignment=4), "the assignment must be rows of group names, not 4"),
    (dict(unit_side=MIM_SIDE_MAX + 0.005), "unit side 50.005 um is over the generator maximum of 50 um"),
    (dict(unit_side=6.5, rows=ARRAY_MAX + 1, columns=ARRAY_MAX, assignment=checkerboard(17, 16)),
     "an array of 17 x 16 units is over the generator maximum of 16 rows and 16 columns"),
    (dict(unit_side=6.5, rows=ARRAY_MAX, columns=ARRAY_MAX + 1, assignment=checkerboard(16, 17)),
     "an array of 16 x 17 units is over the generator maximum of 16 rows and 16 columns"),
])
def test_mim_inputs_refused(changes, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        mim_params(**changes)


def test_mim_maxima_accepted():
    assert mim_params(unit_side=MIM_SIDE_MAX).unit_side == MIM_SIDE_MAX
    params = mim_params(unit_side=6.5, rows=ARRAY_MAX, columns=ARRAY_MAX, assignment=checkerboard(16, 16))
    assert params.units("p") == 128


def test_mim_area_limit():
    """Seven rows of six units with a dummy ring are 72 units: 49.27 um hold 174782.4 um2, 49.275 um 174817.8."""
    halves = ("pppnnn",) * 7
    assert mim_params(unit_side=49.27, rows=7, columns=6, assignment=halves).split
    with pytest.raises(SizeError, match=re.escape("holds 174818 um2 of MIM with its dummies, over the kit's "
                                                  "recommended total of 174800 um2")):
        mim_params(unit_side=49.275, rows=7, columns=6, assignment=halves)
    with pytest.raises(SizeError, match="over the kit's recommended total"):
        mim_params(unit_side=40.0, rows=7, columns=6, assignment=halves, dummy_rings=2)
    assert mim_params(unit_side=40.0, rows=7, columns=6, assignment=halves, dummy_rings=1).dummy_rings == 1


# the parameter tables of the primitives' reference
SECTIONS = {"Differential pair": PairParams, "Guard ring": RingParams, "Current mirror": MirrorParams,
            "LO switching quad": QuadParams, "MiM capacitor array": MimParams}


def documented_parameters(text, heading):
    section = text.split(f"\n{heading}\n{'-' * len(heading)}\n", 1)[1]
    table = section.split(".. list-table:: Parameters", 1)[1].split("\n\n.. ", 1)[0]
    first_cells = re.findall(r"^   \* - (.+)$", table, re.MULTILINE)[1:]
    return sorted(name for cell in first_cells for name in re.findall(r"``(\w+)``", cell))


@pytest.mark.parametrize("heading, params", SECTIONS.items())
def test_parameter_tables_list_the_fields(heading, params):
    text = (Path(__file__).resolve().parents[1] / "doc" / "primitives.rst").read_text()
    assert documented_parameters(text, heading) == sorted(field.name for field in dataclasses.fields(params))
