import pytest

from cusp_cells.layouts.mirror import unit_order
from cusp_cells.params import MirrorParams, PairParams, RingParams, SizeError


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
