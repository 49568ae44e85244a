import cmath
import math
from pathlib import Path

import pytest

from benches import loop_gain
from cusp_cells import simulate

CASES = Path(__file__).resolve().parent / "cases"

# the ideal loop of tests/cases/loop_two_pole.sp: poles at 10 kHz and 10 MHz
GAIN = 1000
POLES = (1 / (2 * math.pi * 1e3 * 15.915e-9), 1 / (2 * math.pi * 1e3 * 15.915e-12))


def known(frequency, gain=GAIN, driver=10e3, load=10e3):
    """The return ratio at the controlled source: its gain and poles, divided between driver and load."""
    poles = 1
    for pole in POLES:
        poles *= 1 + 1j * frequency / pole
    return gain / poles * load / (load + driver)


def run_ideal(folder, **params):
    text = (CASES / "loop_two_pole.sp").read_text()
    for name, value in params.items():
        text = text.replace(f"{name}=", f"{name}_drawn=", 1) + f".param {name}={value}\n"
    deck = Path(folder) / "two_pole.sp"
    deck.write_text(text)
    simulate.run(folder, "ideal two-pole loop", simulate.body(deck), ".control", loop_gain.body(1e2, 1e9, 20),
                 ".endc")
    return loop_gain.loop_from(Path(folder) / "loop.dat")


@pytest.mark.parametrize("driver, load", [("10k", "10k"), ("1k", "100k"), ("100k", "1k")])
def test_double_injection_against_a_known_loop(tmp_path, driver, load):
    """Tv alone reads gain + rdriver/rload, twice the return ratio when the two are equal; the combination
    reads the return ratio at every frequency, whichever side is stronger."""
    frequencies, loop = run_ideal(tmp_path, rdriver=driver, rload=load)
    values = {"1k": 1e3, "10k": 10e3, "100k": 100e3}
    for frequency, found in zip(frequencies, loop):
        expected = known(frequency, driver=values[driver], load=values[load])
        assert abs(found / expected - 1) < 1e-3, frequency


def crossing(driver=10e3, load=10e3):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(known(middle, driver=driver, load=load)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(known(low, driver=driver, load=load)))


def test_margins_against_hand_values(tmp_path):
    frequencies, loop = run_ideal(tmp_path)
    unity, margin = loop_gain.margins(frequencies, loop)
    expected_unity, expected_margin = crossing()
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    # 500 of DC gain on 10 kHz reaches unity near 4.5 MHz, where the second pole takes about 24 degrees
    assert 4e6 < unity < 5e6 and 64 < margin < 67


def test_positive_feedback_fails(tmp_path):
    frequencies, loop = run_ideal(tmp_path, gain=-1000)
    with pytest.raises(loop_gain.LoopError, match="feeds back positively"):
        loop_gain.margins(frequencies, loop)


def test_margins_pick_the_first_crossing_and_interpolate():
    frequencies = [1e3, 1e4, 1e5, 1e6]
    loop = [100, 10 * cmath.exp(-1j * math.pi / 2), 0.1 * cmath.exp(-1j * 3 * math.pi / 4),
            10 * cmath.exp(-1j * math.pi)]
    unity, margin = loop_gain.margins(frequencies, loop)
    assert unity == pytest.approx(math.sqrt(1e4 * 1e5), rel=1e-9)
    assert margin == pytest.approx(67.5, abs=1e-9)


@pytest.mark.parametrize("frequencies, loop, reason", [
    ([1e3], [10], "at least two samples"),
    ([1e3, 1e4], [10], "at least two samples"),
    ([1e4, 1e3], [10, 0.1], "must rise"),
    ([1e3, 1e4], [0.99, 0.1], "no gain to cross"),
    ([1e3, 1e4], [1.01, 1.001], "never falls to 1"),
    ([1e3, 1e4], [-10, 0.1], "feeds back positively"),
])
def test_margins_refuse(frequencies, loop, reason):
    with pytest.raises(loop_gain.LoopError, match=reason):
        loop_gain.margins(frequencies, loop)


def test_margin_just_past_a_limit():
    """A crossing at a sample 45.1 and 44.9 degrees from -180 reads either side of 45 degrees."""
    for phase, above in ((-134.9, True), (-135.1, False)):
        loop = [10, cmath.exp(1j * math.radians(phase))]
        _, margin = loop_gain.margins([1e3, 1e5], loop)
        assert (margin > 45) == above


@pytest.mark.parametrize("text, reason", [
    ("", "is empty"),
    (" frequency a b c d e f\n 1e3 1 0 1 0\n", "unreadable line"),
    (" frequency a b c d e f\n", "holds no frequency"),
])
def test_garbled_data_fails(tmp_path, text, reason):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises(loop_gain.LoopError, match=reason):
        loop_gain.read_runs(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_gain.read_runs(tmp_path / "loop.dat")


NETLIST = """.SUBCKT gilbert_mixer
+ vdd vss
xmcc
+ m cmo cs vdd
+ sg13_lv_pmos
.ENDS
"""


def test_injection_breaks_the_correction_gate(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(NETLIST)
    text = loop_gain.injected(path)
    assert "+ m cmg cs vdd" in text
    assert "vinj cmg cmo dc 0 ac 1\niinj 0 cmo dc 0 ac 0\n.ENDS" in text
    path.write_text(NETLIST.replace("m cmo cs", "m cmx cs"))
    with pytest.raises(loop_gain.LoopError, match="no xmcc with its gate on cmo"):
        loop_gain.injected(path)
    path.write_text(NETLIST.replace("gilbert_mixer", "other"))
    with pytest.raises(loop_gain.LoopError, match="no subcircuit gilbert_mixer"):
        loop_gain.injected(path)
