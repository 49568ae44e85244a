import argparse
import importlib
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells import simulate  # noqa: E402

# the crossings that the specification's corners leave out; signoff/mixer_crossing.toml holds the enable rows at
# ss_cold_wcs
CROSSINGS = [
    {"name": "ss_cold_low", "process": "ss", "temp": -40, "vdd": 1.08, "res": "bcs", "cap": "wcs"},
    {"name": "ff_hot_low", "process": "ff", "temp": 85, "vdd": 1.08, "res": "wcs", "cap": "bcs"},
    {"name": "ss_hot_high", "process": "ss", "temp": 85, "vdd": 1.32, "res": "bcs", "cap": "wcs"},
    {"name": "sf", "process": "sf", "temp": 27, "vdd": 1.2, "res": "typ", "cap": "typ"},
    {"name": "fs", "process": "fs", "temp": 27, "vdd": 1.2, "res": "typ", "cap": "typ"},
    {"name": "ss_hot_passives", "process": "ss", "temp": 85, "vdd": 1.08, "res": "wcs", "cap": "bcs"},
    {"name": "ff_cold_passives", "process": "ff", "temp": -40, "vdd": 1.32, "res": "bcs", "cap": "bcs"},
    {"name": "ff_hot_passives", "process": "ff", "temp": 85, "vdd": 1.32, "res": "bcs", "cap": "wcs"},
    {"name": "ss_cold_wcs", "process": "ss", "temp": -40, "vdd": 1.08, "res": "wcs", "cap": "wcs"},
    {"name": "ss_hot_wcs", "process": "ss", "temp": 85, "vdd": 1.08, "res": "wcs", "cap": "wcs"},
]
BENCHES = {
    "conversion": ("gain_db", "idd_ma"),
    "twotone": ("iip3_dbm",),
    "enable": ("settle_ns", "oxide_v"),
    "powerdown": ("idd_ua", "oxide_v"),
}

# the primitives' balance benches, as make benches writes them, and the cells that each holds
PRIMITIVE_BENCHES = {
    "pair": (("vos_uv",), ("diff_pair_n", "diff_pair_p")),
    "mirror": (("ratio_error_pct",), ("current_mirror",)),
    "quad": (("ron_spread_pct",), ("lo_quad",)),
    "mimarray": (("ratio_error_pct", "coupling_pct"), ("mim_array",)),
}


def run(corner, bench, netlists, out, deck, names):
    folder = Path(out) / f"{corner['name']}_{bench}"
    header = simulate.header(corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"])
    try:
        simulate.run(folder, f"{bench} at {corner['name']}", header,
                     *(f".include {netlist}" for netlist in netlists), simulate.body(deck))
        figures = importlib.import_module(f"cusp_cells.measure.{bench}").measure(folder)
        return {name: f"{figures[name]:.4g}" for name in names}
    except Exception as error:
        return {name: f"fails: {str(error).splitlines()[0][:60]}" for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/crossings.py")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "gilbert_mixer.spice"),
                        help="the mixer's netlist, its schematic by default")
    parser.add_argument("--benches", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    parser.add_argument("--primitives", metavar="FOLDER",
                        help="run the primitives' balance benches of build/benches on FOLDER/CELL.spice instead")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "crossings"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    if args.primitives:
        benches = {bench: (names, [Path(args.primitives).resolve() / f"{cell}.spice" for cell in cells],
                           ROOT / "build" / "benches" / f"{bench}.sp")
                   for bench, (names, cells) in PRIMITIVE_BENCHES.items()}
    else:
        benches = {bench: (BENCHES[bench], [Path(args.netlist).resolve()], ROOT / "benches" / f"{bench}.sp")
                   for bench in args.benches}
    for names, netlists, deck in benches.values():
        for path in [*netlists, deck]:
            if not Path(path).is_file():
                parser.error(f"no file {path}")

    jobs = [(corner, bench) for corner in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], benches[job[1]][1], args.out, benches[job[1]][2],
                                                benches[job[1]][0]), jobs))
    found = {}
    for (corner, bench), figures in zip(jobs, results):
        found.setdefault(corner["name"], {}).update({f"{bench}.{name}": value for name, value in figures.items()})
    columns = [f"{bench}.{name}" for bench, (names, _, _) in benches.items() for name in names]
    print("| crossing | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for corner in CROSSINGS:
        print(f"| {corner['name']} | " + " | ".join(found[corner["name"]][column] for column in columns) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
