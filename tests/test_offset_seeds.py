import pytest

from benches import offset_seeds

TT = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2}


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 1.0, 2.0]])
def test_bounds_against_hand_values(values):
    mean, sigma, low, high = offset_seeds.bounds(values)
    assert (mean, sigma, low, high) == pytest.approx((2.0, 1.0, -1.0, 5.0))


def test_header_names_the_seed_and_the_mismatch_sections():
    header = offset_seeds.mismatch_header(dict(TT, res="bcs", cap="wcs"), 101).splitlines()
    assert ".option seed=101" in header
    assert any(line.endswith("cornerMOSlv.lib mos_tt_mismatch") for line in header)
    assert any(line.endswith("cornerRES.lib res_bcs_mismatch") for line in header)
    assert any(line.endswith("cornerCAP.lib cap_wcs_mismatch") for line in header)


def test_one_value_has_no_spread():
    with pytest.raises(ValueError):
        offset_seeds.bounds([1.0])
