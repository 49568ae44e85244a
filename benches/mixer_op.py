import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from cusp_cells import simulate  # noqa: E402
from cusp_cells.design import MIXER, MIXER_B  # noqa: E402

IF_LOAD_F = 1e-12

DEVICES = {
    "mn1": ("xmn1.xmp", "nmos"),
    "mb1": ("xmb1.xmp", "pmos"),
    "ms1": ("xms.xms1", "nmos"),
}
QUANTITIES = ("ids", "gm", "gds", "vds", "vdss", "cgg", "cdd", "css")
NODES = ("xp", "vlo", "nbias", "m", "n1")

DECK = """.include {netlist}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
vrfp rfp 0 0
vrfn rfn 0 0
vlop lop 0 0
vlon lon 0 0
rifp ifp 0 1g
rifn ifn 0 1g
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
op
print -i(vsup) v(ifp) {nodes}
print {devices}
.endc
"""


def corners():
    return tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())["corner"]


def operating_point(corner, folder, netlist):
    devices = " ".join(f"@n.xdut.{path}.nsg13_lv_{kind}[{quantity}]"
                       for path, kind in DEVICES.values() for quantity in QUANTITIES)
    deck = DECK.format(netlist=netlist, vdd=corner["vdd"], devices=devices,
                       nodes=" ".join(f"v(xdut.{node})" for node in NODES))
    output = simulate.run(folder, f"gilbert_mixer operating point at {corner['name']}",
                          simulate.corner_header(corner), deck)
    values = dict(re.findall(r"^(\S+) = (\S+)$", output, re.M))
    if "-i(vsup)" not in values:
        raise RuntimeError(f"no operating point in {folder}")
    found = {"idd": float(values["-i(vsup)"]), "ifcm": float(values["v(ifp)"])}
    found.update({node: float(values[f"v(xdut.{node})"]) for node in NODES})
    for name, (path, kind) in DEVICES.items():
        for quantity in QUANTITIES:
            found[f"{name}_{quantity}"] = abs(float(values[f"@n.xdut.{path}.nsg13_lv_{kind}[{quantity}]"]))
    return found


def slope_efficiency(point, lo_peak=0.8):
    """Fundamental of a switch pair steered linearly over +-sqrt(2) Vov, against an ideal commutator."""
    window = math.sqrt(2) * 2 * point["ms1_ids"] / point["ms1_gm"]
    ratio = min(window / lo_peak, 1.0)
    return (math.asin(ratio) + ratio * math.sqrt(1 - ratio * ratio)) / (2 * ratio)


def hand_gain(point, load_ohm, dividers, if_f, rf_hz=2.45e9, if_hz=10e6):
    """(2/pi)(gm,n + gm,p) RL, reduced by the input dividers, the quad-node division, the LO slope and the IF
    pole, in dB. The dividers are the probed gate voltages over the pin voltage, because the quad node's swing
    multiplies the gate-to-drain capacitance several times over (Miller), which PSP's intrinsic cgg leaves out."""
    divider_n, divider_p = dividers
    drive = point["mn1_gm"] * divider_n + point["mb1_gm"] * divider_p
    switches = 2 * (point["ms1_gm"] + point["ms1_gds"])
    node_c = point["mn1_cdd"] + point["mb1_cdd"] + 2 * point["ms1_css"]
    lost = complex(point["mn1_gds"] + point["mb1_gds"], 2 * math.pi * rf_hz * node_c)
    division = abs(switches / (switches + lost))
    pole = 1 / math.sqrt(1 + (2 * math.pi * if_hz * load_ohm * if_f) ** 2)
    slope = slope_efficiency(point)
    return 20 * math.log10(2 / math.pi * drive * load_ohm * division * slope * pole), {
        "divider_db": 20 * math.log10(drive / (point["mn1_gm"] + point["mb1_gm"])),
        "division_db": 20 * math.log10(division),
        "slope_db": 20 * math.log10(slope),
        "pole_db": 20 * math.log10(pole),
    }


def rows(corner, point, probed, params=MIXER):
    scale = divider.CAP_SCALE[corner.get("cap", "typ")]
    load = (corner["vdd"] - point["ifcm"]) / (2 * point["ms1_ids"])
    if_f = divider.mim(params.if_filter, scale) + IF_LOAD_F
    gain, parts = hand_gain(point, load, (probed["nmos"], probed["pmos"]), if_f)
    return load, if_f, gain, parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/mixer_op.py")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "gilbert_mixer.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "mixer_op"))
    parser.add_argument("--revision", choices=("a", "b"), default="a",
                        help="the sizes of the hand model's IF filter: revision A or B")
    args = parser.parse_args(argv)
    params = MIXER_B if args.revision == "b" else MIXER

    table = list(corners())
    with ThreadPoolExecutor(2) as pool:
        points = list(pool.map(lambda corner: operating_point(corner, Path(args.out) / corner["name"],
                                                             args.netlist), table))
    probed = divider.probe_all(Path(args.netlist).resolve(), Path(args.out) / "divider")
    print("| corner | MN1 mA | VDS V | VDSAT V | MB1 mA | VSD V | VDSAT V | switch mA | quad node V | LO bias V "
          "| IF CM V | supply mA |")
    print("|---" * 12 + "|")
    for corner, point in zip(table, points):
        print(f"| {corner['name']} | {point['mn1_ids'] * 1e3:.3f} | {point['mn1_vds']:.3f} | {point['mn1_vdss']:.3f} "
              f"| {point['mb1_ids'] * 1e3:.3f} | {point['mb1_vds']:.3f} | {point['mb1_vdss']:.3f} "
              f"| {2 * point['ms1_ids'] * 1e3:.3f} | {point['xp']:.3f} | {point['vlo']:.3f} | {point['ifcm']:.3f} "
              f"| {point['idd'] * 1e3:.3f} |")
    print()
    print("| corner | gm,n mS | gm,p mS | RL ohm | divider NMOS | divider PMOS | input dividers dB | quad node dB "
          "| LO slope dB | IF pole dB | hand gain dB | simulated dB |")
    print("|---" * 12 + "|")
    for corner, point in zip(table, points):
        found = probed[corner["name"]]
        load, if_f, gain, parts = rows(corner, point, found, params)
        print(f"| {corner['name']} | {point['mn1_gm'] * 1e3:.2f} | {point['mb1_gm'] * 1e3:.2f} | {load:.0f} "
              f"| {found['nmos']:.3f} | {found['pmos']:.3f} "
              f"| {parts['divider_db']:.2f} | {parts['division_db']:.2f} | {parts['slope_db']:.2f} "
              f"| {parts['pole_db']:.2f} | {gain:.2f} | {found['gain_db']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
