import argparse
import cmath
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import hdl21 as h
import ihp_hdl21

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import prelayout  # noqa: E402
from cusp_cells import design, simulate  # noqa: E402
from cusp_cells.measure import conversion  # noqa: E402
from cusp_cells.measure.conditions import LO_HZ  # noqa: E402
from cusp_cells.measure.table import MeasureError, read_table  # noqa: E402
from cusp_cells.schematics.mixer import gilbert_mixer  # noqa: E402

CELL = "gilbert_mixer_b"

# each quad switch: its source, gate and drain nets, as the benches probe them
SWITCHES = {
    "ms1": ("v(xdut.xp)", "v(xdut.glp)", "v(ifp)"),
    "ms2": ("v(xdut.xp)", "v(xdut.gln)", "v(ifn)"),
    "ms3": ("v(xdut.xn)", "v(xdut.gln)", "v(ifp)"),
    "ms4": ("v(xdut.xn)", "v(xdut.glp)", "v(ifn)"),
}
HEADROOM_PROBES = ["v(ifp)", "v(ifn)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.glp)", "v(xdut.gln)"]
HEADROOM_DATA = "headroom.dat"


def write_netlist(params, path):
    module = gilbert_mixer(params, CELL)
    ihp_hdl21.compile(module)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        h.netlist(module, handle, fmt="spice")
    return Path(path)


def study_netlists(params, folder, extracted, estimate=True):
    """The schematic of params and, with estimate, the same with revision B's wiring estimate, each renamed to
    gilbert_mixer for the benches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bare = write_netlist(params, folder / f"{CELL}.spice")
    variants = {"schematic": {}}
    if estimate:
        prelayout.extract_arrays(params, folder)
        variants["estimate"] = prelayout.estimate(extracted, prelayout.ROUTES_B, prelayout.primitives_b())
    paths = {}
    for variant, caps in variants.items():
        paths[variant] = folder / f"gilbert_mixer_{variant}.spice"
        paths[variant].write_text(prelayout.annotated(bare, caps, CELL))
    return paths


def signoff_sim(name, netlist, bench, *options):
    """signoff sim of one bench on a study netlist, through a copy of the mixer's configuration; the figures that
    it printed by corner and condition, and the rows of its values.csv."""
    folder = Path(netlist).parent
    config = prelayout.study_config(name, Path(netlist), folder)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    printed = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"{bench} ([^:]+): (.*)$", line)
        if match:
            printed[match[1]] = {key: value for key, value in re.findall(r"(\w+)=(\S+?),?(?=\s|$)", match[2])}
    values = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "values.csv"
    rows = list(csv.DictReader(open(values))) if values.is_file() else []
    if not printed:
        raise prelayout.StudyError(f"{' '.join(command)} printed no figures:\n{(done.stdout + done.stderr)[-1500:]}")
    return printed, rows


def headroom(table, start=conversion.START_S, stop=conversion.STOP_S, period=1 / LO_HZ):
    """Each switch's drain-to-source voltage at the peaks of its own gate, one peak an LO period, and the quad
    nodes' mean and highest voltage over the window. The figure of a switch is its least such voltage."""
    columns = HEADROOM_PROBES
    if any(name not in table for name in ["time", *columns]):
        raise MeasureError(f"the table lacks {', '.join(name for name in columns if name not in table)}")
    time = table["time"]
    found = {}
    for switch, (source, gate, drain) in SWITCHES.items():
        least = None
        moment = start
        while moment + period <= stop + 1e-15:
            picked = [index for index, value in enumerate(time) if moment <= value < moment + period]
            if len(picked) < 8:
                raise MeasureError(f"only {len(picked)} samples in the LO period from {moment:g} s")
            peak = max(picked, key=lambda index: table[gate][index])
            drop = table[drain][peak] - table[source][peak]
            least = drop if least is None else min(least, drop)
            moment += period
        if least is None:
            raise MeasureError(f"the window {start:g} s to {stop:g} s holds no whole LO period")
        found[switch] = least
    picked = [index for index, value in enumerate(time) if start <= value < stop]
    nodes = [table[name][index] for name in ("v(xdut.xp)", "v(xdut.xn)") for index in picked]
    common = [(table["v(ifp)"][index] + table["v(ifn)"][index]) / 2 for index in picked]
    return {"switch_vds_v": min(found.values()), "worst_switch": min(found, key=found.get),
            "quad_mean_v": sum(nodes) / len(nodes), "quad_max_v": max(nodes),
            "if_cm_v": sum(common) / len(common), **{f"{switch}_vds_v": value for switch, value in found.items()}}


def headroom_body(lo_vpk):
    """The conversion deck at an LO level, with the quad's nets written beside its own data."""
    text = simulate.body(divider.DECK)
    if ".param lo_vpk=0.4" not in text:
        raise prelayout.StudyError(f"{divider.DECK}: no '.param lo_vpk=0.4' line")
    text = text.replace(".param lo_vpk=0.4", f".param lo_vpk={lo_vpk}")
    lines = text.splitlines()
    index = next((number for number, line in enumerate(lines) if line.startswith("wrdata conversion.dat")), None)
    if index is None:
        raise prelayout.StudyError(f"{divider.DECK}: no 'wrdata conversion.dat' line")
    extra = ["setplot tran1", f"linearize {' '.join(HEADROOM_PROBES)}",
             f"wrdata {HEADROOM_DATA} {' '.join(HEADROOM_PROBES)}"]
    return "\n".join(lines[:index + 1] + extra + lines[index + 1:])


def headroom_run(corner, netlist, folder, lo_vpk):
    folder = Path(folder)
    simulate.run(folder, f"quad headroom at {corner['name']}, LO {lo_vpk} V", simulate.corner_header(corner),
                 f".include {netlist}", headroom_body(lo_vpk))
    found = headroom(read_table(folder / HEADROOM_DATA, ["time", *HEADROOM_PROBES]))
    found["gain_db"] = conversion.measure(folder)["gain_db"]
    return found


def headroom_table(args):
    """The switches' headroom with the LO 3 dB below, at and above nominal, at every corner."""
    netlist = Path(args.netlist).resolve() if args.netlist else \
        study_netlists(design.MIXER_B, Path(args.out) / "headroom", args.extracted)["estimate"]
    levels = [float(level) for level in args.levels.split(",")]
    jobs = [(corner, level) for corner in divider.corners() for level in levels]
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda job: headroom_run(job[0], netlist, Path(args.out) / "headroom" /
                                                       f"{job[0]['name']}_{job[1]:g}", job[1]), jobs))
    print(f"Quad headroom, {netlist}")
    print()
    print("| corner | LO V peak | gain dB | IF CM V | quad node mean V | quad node highest V | least switch VDS at "
          "its gate's peak V |")
    print("|---" * 7 + "|")
    for (corner, level), values in zip(jobs, found):
        print(f"| {corner['name']} | {level:g} | {values['gain_db']:.2f} | {values['if_cm_v']:.3f} "
              f"| {values['quad_mean_v']:.3f} | {values['quad_max_v']:.3f} | {values['switch_vds_v']:.3f} "
              f"({values['worst_switch']}) |")
    return 0


PRESET_DECK = """.include {netlist}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
rrfp rfp 0 25
rrfn rfn 0 25
rlop lop 0 50
rlon lon 0 50
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
op
print v(ifp) v(xdut.cmr) v(xdut.cmo) @n.xdut.xmcc.nsg13_lv_pmos[ids]
.endc
"""


def held(netlist, folder):
    """The netlist with the preset held on: the delay's far end at vss, so that pr stays high, and its tap at
    vdd, so that the boost stays off."""
    text = Path(netlist).read_text()
    start = text.find(".SUBCKT gilbert_mixer\n")
    if start < 0:
        raise prelayout.StudyError(f"{netlist}: no subcircuit gilbert_mixer")
    end = text.index(".ENDS", start)
    path = Path(folder) / "preset_held.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text[:end] + "vhold_dl dl vss 0\nvhold_dm dm vdd 0\n" + text[end:])
    return path


def preset_point(corner, netlist, folder):
    found = {}
    for state, path in (("closed", netlist), ("preset", held(netlist, folder))):
        output = simulate.run(Path(folder) / state, f"preset against the closed loop at {corner['name']}",
                              simulate.corner_header(corner), PRESET_DECK.format(netlist=path, vdd=corner["vdd"]))
        found[state] = {"if_cm_v": simulate.printed(output, "v(ifp)"), "target_v": simulate.printed(output,
                                                                                                   "v(xdut.cmr)"),
                        "correction_ua": abs(simulate.printed(output, "@n.xdut.xmcc.nsg13_lv_pmos[ids]")) * 1e6}
    return found


def preset_table(args):
    """The IF common mode that the preset leaves, against the closed loop's, at the operating point of every
    corner: what the loop has left to correct after the preset, at nominal."""
    netlist = Path(args.netlist).resolve() if args.netlist else \
        study_netlists(design.MIXER_B, Path(args.out) / "preset", args.extracted)["estimate"]
    table = divider.corners()
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda corner: preset_point(corner, netlist, Path(args.out) / "preset" /
                                                          corner["name"]), table))
    print(f"Preset against the closed loop, {netlist}")
    print()
    print("| corner | target V | IF CM, loop closed V | correction, loop closed uA | IF CM, preset V "
          "| correction, preset uA | preset less closed mV |")
    print("|---" * 7 + "|")
    for corner, values in zip(table, found):
        closed, preset = values["closed"], values["preset"]
        print(f"| {corner['name']} | {closed['target_v']:.4f} | {closed['if_cm_v']:.4f} "
              f"| {closed['correction_ua']:.2f} | {preset['if_cm_v']:.4f} | {preset['correction_ua']:.2f} "
              f"| {(preset['if_cm_v'] - closed['if_cm_v']) * 1e3:.1f} |")
    return 0


def tilt_body(cload, rdiff):
    """The flatness deck with another IF load."""
    text = simulate.body(ROOT / "benches" / "flatness.sp")
    for line in ("cifp ifp 0 1p", "cifn ifn 0 1p"):
        if line not in text:
            raise prelayout.StudyError(f"benches/flatness.sp: no '{line}' line")
        text = text.replace(line, line.replace("1p", cload))
    return text.replace("cifn ifn 0", f"rifd ifp ifn {rdiff}\ncifn ifn 0", 1)


def tilt_table(args):
    """The flatness bench's tilt at the largest IF load of the operating conditions, at every corner."""
    from cusp_cells.measure import flatness

    netlist = Path(args.netlist).resolve() if args.netlist else \
        study_netlists(design.MIXER_B, Path(args.out) / "tilt", args.extracted)["estimate"]
    table = divider.corners()

    def one(corner):
        folder = Path(args.out) / "tilt" / corner["name"]
        simulate.run(folder, f"flatness at {args.cload} and {args.rdiff} at {corner['name']}",
                     simulate.corner_header(corner), f".include {netlist}", tilt_body(args.cload, args.rdiff))
        return flatness.measure(folder)

    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(one, table))
    print(f"Tilt over IF 5 MHz to 15 MHz with {args.cload} a pin and {args.rdiff} across the pins, {netlist}")
    print()
    print("| corner | tilt dB |")
    print("|---|---|")
    for corner, values in zip(table, found):
        print(f"| {corner['name']} | {values['tilt_db']:.2f} |")
    return 0


RIPPLE_PROBES = ["v(vdd)", "v(ifp)", "v(ifn)", "v(xdut.gpp)", "v(xdut.m)", "v(xdut.nbias)", "v(xdut.cmo)"]
RIPPLE_DATA = "ripple_nodes.dat"


def ripple_body():
    """The ripple deck with the bias nodes written beside its own data."""
    text = simulate.body(ROOT / "benches" / "ripple.sp")
    lines = text.splitlines()
    index = next((number for number, line in enumerate(lines) if line.startswith("wrdata ripple.dat")), None)
    if index is None:
        raise prelayout.StudyError("benches/ripple.sp: no 'wrdata ripple.dat' line")
    extra = ["setplot tran1", f"linearize {' '.join(RIPPLE_PROBES)}",
             f"wrdata {RIPPLE_DATA} {' '.join(RIPPLE_PROBES)}"]
    return "\n".join(lines[:index + 1] + extra + lines[index + 1:])


def ripple_transfer(table, start=100e-9, stop=200e-9, frequency=10e6):
    """Each node's 10 MHz ripple as a phasor over the supply's: the IF common mode and difference, and the
    source-to-gate voltage of the bleeding gate gpp, of m and of the correction device's gate cmo, and nbias."""
    from cusp_cells.measure.spectrum import window

    picked, times = window(table, start, stop, RIPPLE_PROBES)
    supply = divider.phasor(picked["v(vdd)"], times, frequency)
    if abs(supply) < 1e-6:
        raise MeasureError(f"no ripple on vdd ({abs(supply):.3g} V at {frequency:g} Hz)")
    series = {
        "if_cm": [(p + n) / 2 for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])],
        "if_diff": [p - n for p, n in zip(picked["v(ifp)"], picked["v(ifn)"])],
        "vsg_gpp": [s - g for s, g in zip(picked["v(vdd)"], picked["v(xdut.gpp)"])],
        "vsg_m": [s - g for s, g in zip(picked["v(vdd)"], picked["v(xdut.m)"])],
        "vsg_cmo": [s - g for s, g in zip(picked["v(vdd)"], picked["v(xdut.cmo)"])],
        "nbias": picked["v(xdut.nbias)"],
    }
    return {name: divider.phasor(values, times, frequency) / supply for name, values in series.items()}


def ripple_table(args):
    """How 10 mV of 10 MHz on vdd reaches the bias nodes and the IF common mode, at every corner, without
    mismatch."""
    netlist = Path(args.netlist).resolve() if args.netlist else \
        study_netlists(design.MIXER_B, Path(args.out) / "ripple", args.extracted)["estimate"]
    if args.held:
        netlist = held(netlist, Path(args.out) / "ripple")
    table = divider.corners()

    def one(corner):
        folder = Path(args.out) / "ripple" / corner["name"]
        simulate.run(folder, f"ripple at {corner['name']}", simulate.corner_header(corner), f".include {netlist}",
                     ripple_body())
        return ripple_transfer(read_table(folder / RIPPLE_DATA, ["time", *RIPPLE_PROBES]))

    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(one, table))
    print(f"Supply ripple at 10 MHz over the supply's, magnitude and phase in degrees, {netlist}")
    print()
    names = ["if_cm", "vsg_gpp", "vsg_m", "nbias", "vsg_cmo"]
    print("| corner | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for corner, values in zip(table, found):
        print(f"| {corner['name']} | " + " | ".join(f"{abs(values[name]):.3f} at {math.degrees(cmath.phase(values[name])):.0f}"
                                                   for name in names) + " |")
    return 0


def held_bench(args):
    """One bench through signoff sim with the preset held on, so that the loop's correction stays at its preset."""
    netlist = Path(args.netlist).resolve() if args.netlist else \
        study_netlists(design.MIXER_B, Path(args.out) / "held", args.extracted)["estimate"]
    path = held(netlist, Path(args.out) / "held")
    options = (["--corner", args.corner] if args.corner else []) + ["--samples", "0"]
    printed, _ = signoff_sim("held", path, args.bench, *options)
    print(f"{args.bench} with the preset held, {netlist}")
    for where, values in printed.items():
        print(f"{where}: " + ", ".join(f"{name}={value}" for name, value in values.items()))
    return 0


def front(args):
    """Input divider and gain at every corner for a range of coupling arrays, with the wiring estimate."""
    variants = {}
    for unit_n, unit_p in [tuple(float(value) for value in pair.split(":")) for pair in args.units.split(",")]:
        params = replace(design.MIXER_B, coupling_n=replace(design.COUPLING, unit_side=unit_n),
                         coupling_p=replace(design.COUPLING, unit_side=unit_p))
        folder = Path(args.out) / f"front_{unit_n:g}_{unit_p:g}"
        variants[(unit_n, unit_p)] = study_netlists(params, folder, args.extracted)["estimate"]
    print("| NMOS unit um | PMOS unit um | NMOS pF | PMOS pF | corner | NMOS divider | PMOS divider | gain dB |")
    print("|---" * 8 + "|")
    for (unit_n, unit_p), netlist in variants.items():
        found = divider.probe_all(netlist, netlist.parent / "divider")
        for corner, values in found.items():
            sizes = [divider.mim(replace(design.COUPLING, unit_side=unit), 1.0) * 1e12 for unit in (unit_n, unit_p)]
            print(f"| {unit_n:g} | {unit_p:g} | {sizes[0]:.3f} | {sizes[1]:.3f} | {corner} | {values['nmos']:.3f} "
                  f"| {values['pmos']:.3f} | {values['gain_db']:.2f} |", flush=True)
    if not args.twotone:
        return 0
    print()
    print("| NMOS unit um | PMOS unit um | corner | IIP3 dBm | slopes dB/dB |")
    print("|---" * 5 + "|")
    for (unit_n, unit_p), netlist in variants.items():
        printed, _ = signoff_sim(f"front_{unit_n:g}_{unit_p:g}".replace(".", "p"), netlist, "twotone")
        for corner, values in printed.items():
            print(f"| {unit_n:g} | {unit_p:g} | {corner} | {values.get('iip3_dbm', '-')} "
                  f"| {values.get('slope_lower', '-')}, {values.get('slope_upper', '-')} |", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/revision_b.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "revision_b"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("front")
    sweep.add_argument("--units", default="8.5:8,10:9,11.5:10.5")
    sweep.add_argument("--twotone", action="store_true")
    quad = commands.add_parser("headroom")
    quad.add_argument("--netlist", help="a study netlist; by default revision B with its wiring estimate")
    quad.add_argument("--levels", default="0.283,0.4,0.566")
    preset = commands.add_parser("preset")
    preset.add_argument("--netlist", help="a study netlist; by default revision B with its wiring estimate")
    slope = commands.add_parser("tilt")
    slope.add_argument("--netlist", help="a study netlist; by default revision B with its wiring estimate")
    slope.add_argument("--cload", default="5p")
    slope.add_argument("--rdiff", default="10k")
    ripple = commands.add_parser("ripple")
    ripple.add_argument("--netlist", help="a study netlist; by default revision B with its wiring estimate")
    ripple.add_argument("--held", action="store_true", help="with the preset held, so that the loop does not act")
    hold = commands.add_parser("held")
    hold.add_argument("bench")
    hold.add_argument("--netlist", help="a study netlist; by default revision B with its wiring estimate")
    hold.add_argument("--corner")
    args = parser.parse_args(argv)
    return {"front": front, "headroom": headroom_table, "preset": preset_table, "tilt": tilt_table,
            "ripple": ripple_table, "held": held_bench}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
