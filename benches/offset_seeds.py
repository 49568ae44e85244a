"""The offset row's mean and 3 sigma bounds from fixed-seed mismatch samples of a given seed range, on a netlist of
the mixer, outside CI. signoff draws seeds 1 to 30; another range is a second, independent draw.

    .venv/bin/python benches/offset_seeds.py --netlist build/extracted/gilbert_mixer.spice --first-seed 101
"""
import argparse
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells import simulate  # noqa: E402
from cusp_cells.measure import offset  # noqa: E402

DECK = ROOT / "benches" / "offset.sp"


def mismatch_header(corner, seed):
    """The corner's model sections with their mismatch and the seed, line for line as signoff writes them for a
    sample, so that seeds 1 to 30 repeat signoff's own draw."""
    folder = simulate.models()
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {folder}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {folder}/cornerRES.lib res_{res}_mismatch",
        f".lib {folder}/cornerCAP.lib cap_{cap}_mismatch",
        f".lib {folder}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {folder}/cornerDIO.lib dio_{process}",
        f".include {folder}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])


def sample(corner, seed, netlist, out):
    folder = out / f"{corner['name']}_seed_{seed}"
    simulate.run(folder, f"offset at {corner['name']}, seed {seed}", mismatch_header(corner, seed),
                 f".include {netlist}", simulate.body(DECK))
    return offset.measure(folder)["vos_mv"]


def bounds(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/offset_seeds.py")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "gilbert_mixer.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "mixer.limits.toml"))
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "offset_seeds"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        parser.error(f"no netlist {netlist}")
    corners = tomllib.loads(Path(args.limits).read_text())["corner"]
    seeds = range(args.first_seed, args.first_seed + args.samples)
    jobs = [(corner, seed) for corner in corners for seed in seeds]
    with ThreadPoolExecutor(args.workers) as pool:
        values = list(pool.map(lambda job: sample(*job, netlist, Path(args.out)), jobs))
    print(f"Offset of {netlist}, seeds {seeds[0]} to {seeds[-1]}")
    print()
    print("| corner | mean mV | sigma mV | mean - 3 sigma mV | mean + 3 sigma mV |")
    print("|---|---|---|---|---|")
    for corner in corners:
        found = [value for (where, _), value in zip(jobs, values) if where is corner]
        mean, sigma, low, high = bounds(found)
        print(f"| {corner['name']} | {mean:.2f} | {sigma:.2f} | {low:.2f} | {high:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
