"""Input divider of the mixer by probe: the RF gate voltage over the RF pin voltage at 2.45 GHz, at every corner.

    .venv/bin/python benches/divider.py [--netlist build/extracted/gilbert_mixer.spice] [--loads]
"""
import argparse
import cmath
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells import simulate  # noqa: E402
from cusp_cells.design import MIXER  # noqa: E402
from cusp_cells.measure import conversion  # noqa: E402
from cusp_cells.measure.conditions import RF_HZ  # noqa: E402
from cusp_cells.measure.spectrum import amplitude, window  # noqa: E402
from cusp_cells.measure.table import MeasureError, read_table  # noqa: E402,F401

DECK = ROOT / "benches" / "conversion.sp"
PROBES = ["v(xdut.gnp)", "v(xdut.gnn)", "v(xdut.gpp)", "v(xdut.gpn)", "v(xdut.xp)", "v(xdut.xn)"]
DATA = "probes.dat"

# the kit's cap_cmim: area and edge capacitance, and the scale of each capacitor corner
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

GATE_LOAD = """vg g 0 dc {gate} ac 1
vd d 0 dc {drain}
vs s 0 dc {source}
xm d g s s sg13_lv_{device} w={width}u l={length}u ng={fingers}
.control
op
ac lin 1 {rf_hz} {rf_hz}
let total = abs(imag(i(vg)))/(2*pi*{rf_hz})
let drain = abs(imag(i(vd)))/(2*pi*{rf_hz})
print total drain
.endc
"""


class ProbeError(RuntimeError):
    pass


def probe_body():
    """The conversion deck with the gate and quad nets written beside its own data."""
    text = simulate.body(DECK)
    marker = "wrdata conversion.dat"
    lines = text.splitlines()
    index = next((number for number, line in enumerate(lines) if line.startswith(marker)), None)
    if index is None:
        raise ProbeError(f"{DECK}: no '{marker}' line")
    # linearize leaves a plot of its own vectors only, so the probes are taken from the transient's plot
    extra = ["setplot tran1", f"linearize {' '.join(PROBES)} v(rfp) v(rfn)",
             f"wrdata {DATA} {' '.join(PROBES)} v(rfp) v(rfn)"]
    return "\n".join(lines[:index + 1] + extra + lines[index + 1:])


def phasor(samples, times, frequency):
    """Complex amplitude of one tone by a single-bin DFT over whole periods."""
    amplitude(samples, times, frequency)
    total = sum(value * cmath.exp(-2j * math.pi * frequency * moment) for value, moment in zip(samples, times))
    return 2 * total / len(samples)


def ratios(folder):
    """Divider of each pair's gates, the quad nodes' swing over each pair's gates at the RF (complex), and the
    gates' and quad nodes' resting voltages."""
    table = read_table(folder / DATA, ["time", *PROBES, "v(rfp)", "v(rfn)"])
    picked, times = window(table, conversion.START_S, conversion.STOP_S, [*PROBES, "v(rfp)", "v(rfn)"])

    def tone(first, second):
        return phasor([a - b for a, b in zip(picked[first], picked[second])], times, RF_HZ)

    pins = tone("v(rfp)", "v(rfn)")
    gates = {"nmos": tone("v(xdut.gnp)", "v(xdut.gnn)"), "pmos": tone("v(xdut.gpp)", "v(xdut.gpn)")}
    quad = tone("v(xdut.xp)", "v(xdut.xn)")
    if abs(pins) <= 0 or min(abs(value) for value in gates.values()) <= 0:
        raise ProbeError(f"{folder}: no RF at the pins or at the gates")
    found = {"nmos_gate_v": table["v(xdut.gnp)"][0], "pmos_gate_v": table["v(xdut.gpp)"][0],
             "quad_v": table["v(xdut.xp)"][0]}
    for side, gate in gates.items():
        found[side] = abs(gate / pins)
        found[f"{side}_pins"] = pins / gate
        found[f"{side}_quad"] = quad / gate
    found["quad"] = abs(quad / gates["nmos"])
    return found


def corners():
    return tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())["corner"]


def probe(corner, netlist, folder):
    simulate.run(folder, f"input divider at {corner['name']}", simulate.corner_header(corner), f".include {netlist}",
                 probe_body())
    found = ratios(folder)
    found["gain_db"] = conversion.measure(folder)["gain_db"]
    return found


def probe_all(netlist, out, workers=2):
    table = corners()
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda corner: probe(corner, netlist, Path(out) / corner["name"]), table))
    return {corner["name"]: values for corner, values in zip(table, found)}


def mim(params, scale):
    """Capacitance of one group of a MiM array, from its drawn units."""
    side = params.unit_side
    return scale * (MIM_AREA_F * side * side + MIM_EDGE_F * 4 * side) * params.units(params.groups[0])


def coupling_f(corner, params=MIXER.coupling):
    """One half of a coupling array at the corner's capacitors."""
    return mim(params, CAP_SCALE[corner.get("cap", "typ")])


def gate_load(corner, folder, side, found):
    """One side's device at its resting voltages, with its drain held: the capacitance from its gate to all of its
    other terminals and from its gate to its drain, by AC at the RF, in F."""
    pair = MIXER.transconductor if side == "nmos" else MIXER.bleeder
    deck = GATE_LOAD.format(gate=found[f"{side}_gate_v"], drain=found["quad_v"],
                            source=0.0 if side == "nmos" else corner["vdd"], device=pair.device,
                            width=pair.finger_w * pair.fingers_per_side, length=pair.length,
                            fingers=pair.fingers_per_side, rf_hz=RF_HZ)
    output = simulate.run(folder, f"{side} gate load at {corner['name']}", simulate.corner_header(corner), deck)
    return simulate.printed(output, "total"), simulate.printed(output, "drain")


def loads(corner, found, out):
    """What loads each side's gate at the RF, as capacitance: the device with its drain held, the Miller part that
    the quad node's swing adds through the gate-to-drain capacitance, and the load that the probed divider implies
    through the coupling capacitor."""
    coupling = coupling_f(corner)
    omega = 2 * math.pi * RF_HZ
    rows = {}
    for side in ("nmos", "pmos"):
        total, drain = gate_load(corner, Path(out) / f"{corner['name']}_{side}_load", side, found)
        # the gate-to-drain capacitance carries the gate's swing less the quad node's, which is nearly opposite
        miller = (1j * omega * drain * -found[f"{side}_quad"]).imag / omega
        implied = (1j * omega * coupling * (found[f"{side}_pins"] - 1)).imag / omega
        rows[side] = {"coupling": coupling, "device": total, "gate_drain": drain, "miller": miller,
                      "implied": implied, "rest": implied - total - miller,
                      "expected": coupling / (coupling + total + miller)}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/divider.py")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "gilbert_mixer.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "divider"))
    parser.add_argument("--loads", action="store_true", help="also break each gate's load down, at every corner")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        parser.error(f"no netlist {netlist}")
    found = probe_all(netlist, args.out, args.workers)
    print(f"Input divider by probe, {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist}")
    print()
    print("| corner | NMOS gates / pins | PMOS gates / pins | quad nodes / NMOS gates | gain dB |")
    print("|---|---|---|---|---|")
    for name, values in found.items():
        print(f"| {name} | {values['nmos']:.3f} | {values['pmos']:.3f} | {values['quad']:.3f} "
              f"| {values['gain_db']:.2f} |")
    if not args.loads:
        return 0
    print()
    print("| corner | side | coupling fF | device, drain held fF | of it gate to drain fF | Miller part fF "
          "| implied by the probe fF | rest fF | divider without the rest |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners():
        for side, row in loads(corner, found[corner["name"]], args.out).items():
            print(f"| {corner['name']} | {side} | {row['coupling'] * 1e15:.0f} | {row['device'] * 1e15:.1f} "
                  f"| {row['gate_drain'] * 1e15:.1f} | {row['miller'] * 1e15:.1f} | {row['implied'] * 1e15:.1f} "
                  f"| {row['rest'] * 1e15:.1f} | {row['expected']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
