import math
from pathlib import Path

import pytest

from benches import divider

CASES = Path(__file__).resolve().parent / "cases"
TT = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.2}


def test_probe_against_capacitive_divider(tmp_path):
    found = divider.probe(TT, CASES / "mixer_divider.sp", tmp_path)
    assert found["nmos"] == pytest.approx(0.5 / 0.6, rel=0.003)
    assert found["pmos"] == pytest.approx(0.5 / 0.75, rel=0.003)
    assert found["quad"] == pytest.approx(3.0, rel=0.003)
    # the quad nodes swing opposite to the gates
    assert math.cos(math.atan2(found["nmos_quad"].imag, found["nmos_quad"].real)) < -0.99
    # each IF pin carries the RF pins' difference times the LO phase, so the differential IF has the RF's amplitude
    assert found["gain_db"] == pytest.approx(0.0, abs=0.1)


def test_missing_probe_fails(tmp_path):
    with pytest.raises(divider.MeasureError, match="no such file"):
        divider.ratios(tmp_path)


def test_dead_gates_fail(tmp_path):
    columns = ["time", *divider.PROBES, "v(rfp)", "v(rfn)"]
    rows = [" ".join(columns)]
    for index in range(16000):
        moment = index * 10e-12
        rf = 0.01 * math.sin(2 * math.pi * 2.45e9 * moment)
        rows.append(" ".join(f"{value:.9e}" for value in [moment, *[0.5] * 6, rf, -rf]))
    (tmp_path / divider.DATA).write_text("\n".join(rows) + "\n")
    with pytest.raises(divider.ProbeError, match="no RF at the pins or at the gates"):
        divider.ratios(tmp_path)
