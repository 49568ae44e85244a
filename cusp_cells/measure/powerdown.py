import sys
from collections import namedtuple

from .conditions import LO_HZ
from .offset import window_mean
from .table import MeasureError, main, read_table

DATA = "powerdown.dat"
START_S = 100e-9
PERIODS = 100

# a switch's channel counts as off while its VGS and VGD are both below 0.55 V, the highest threshold that the
# SG13G2 Process Specification (Rev. 1.2, section 2.1, VTN10x013) allows for a 0.13 um NMOS. Taking the highest
# leaves VGB out only where the channel is inverted on every wafer.
THRESHOLD_V = 0.55

BULK = "v(vss)"

# switch: gate, source, drain
SWITCHES = {
    "ms1": ("v(xdut.glp)", "v(xdut.xp)", "v(ifp)"),
    "ms2": ("v(xdut.gln)", "v(xdut.xp)", "v(ifn)"),
    "ms3": ("v(xdut.gln)", "v(xdut.xn)", "v(ifp)"),
    "ms4": ("v(xdut.glp)", "v(xdut.xn)", "v(ifn)"),
}
COLUMNS = ["time", "i(vsup)", "v(ifp)", "v(ifn)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.glp)", "v(xdut.gln)", BULK]

Stress = namedtuple("Stress", "volts switch term time")


def oxide_stress(table, start, stop, threshold=THRESHOLD_V):
    """Largest oxide voltage of any quad switch between start and stop: |VGS| and |VGD| at every sample, and
    |VGB| at the samples where VGS and VGD are both below threshold."""
    time = table["time"]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError("time does not rise")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0]:g} s to {time[-1]:g} s, not the window {start:g} s to {stop:g} s")
    picked = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if not picked:
        raise MeasureError("no samples in the window")

    worst = Stress(-1.0, None, None, None)
    for switch, (gate, source, drain) in SWITCHES.items():
        for index in picked:
            vg = table[gate][index]
            vgs = vg - table[source][index]
            vgd = vg - table[drain][index]
            terms = {"vgs": abs(vgs), "vgd": abs(vgd)}
            if vgs < threshold and vgd < threshold:
                terms["vgb"] = abs(vg - table[BULK][index])
            for term, volts in terms.items():
                if volts > worst.volts:
                    worst = Stress(volts, switch, term, time[index])
    return worst


def measure(folder):
    table = read_table(folder / DATA, COLUMNS)
    stop = START_S + PERIODS / LO_HZ
    supply = -window_mean(table["time"], table["i(vsup)"], START_S, stop)
    return {"idd_ua": supply * 1e6, "oxide_v": oxide_stress(table, START_S, stop).volts}


if __name__ == "__main__":
    sys.exit(main(measure))
