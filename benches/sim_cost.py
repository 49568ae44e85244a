"""Cost of every bench run of a sign-off run, from the ngspice rusage blocks in its run logs.

    .venv/bin/python benches/sim_cost.py build/signoff/mixer [--cores 2]
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

POINTS = re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M)
SECONDS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


class CostError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    name: str
    points: int
    seconds: float


def read_run(bench, path):
    """Points and analysis seconds summed over every transient analysis that a run log reports."""
    text = path.read_text()
    points = [int(value) for value in POINTS.findall(text)]
    seconds = [float(value) for value in SECONDS.findall(text)]
    if not points or len(points) != len(seconds):
        raise CostError(f"{path}: {len(points)} point counts and {len(seconds)} analysis times; the deck must end "
                        "each transient with 'rusage all'")
    if any(value <= 0 for value in points) or any(value <= 0 for value in seconds):
        raise CostError(f"{path}: a run with no points or no time")
    return Run(bench, str(path.parent.relative_to(path.parents[2])), sum(points), sum(seconds))


def read_runs(folder):
    """Every run log under folder/spec/BENCH/..., by bench."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} not found: no sign-off run there")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        logs = sorted(bench.rglob("run.log"))
        if not logs:
            raise CostError(f"{bench}: no run.log")
        runs[bench.name] = [read_run(bench.name, log) for log in logs]
    if not runs:
        raise CostError(f"{spec}: no bench folder")
    return runs


def longest(runs):
    """The run with the most analysis seconds; the first in bench and name order of equal ones."""
    return max((run for items in runs.values() for run in items), key=lambda run: run.seconds)


def table(runs, cores):
    lines = ["| bench | runs | points a run | s a run | longest s | ms a point | core s |",
             "|---|---|---|---|---|---|---|"]
    total_points = 0
    total_seconds = 0.0
    for bench, items in runs.items():
        points = sum(run.points for run in items)
        seconds = sum(run.seconds for run in items)
        total_points += points
        total_seconds += seconds
        lines.append(f"| {bench} | {len(items)} | {points / len(items):.0f} | {seconds / len(items):.1f} | "
                     f"{max(run.seconds for run in items):.1f} | {1e3 * seconds / points:.2f} | {seconds:.0f} |")
    count = sum(len(items) for items in runs.values())
    slowest = longest(runs)
    lines.append(f"| total | {count} | | | {slowest.seconds:.1f} | {1e3 * total_seconds / total_points:.2f} "
                 f"| {total_seconds:.0f} |")
    lines.append("")
    lines.append(f"{total_seconds:.0f} core seconds, {total_seconds / cores / 60:.1f} minutes on {cores} cores if the "
                 "runs share the cores evenly")
    lines.append(f"longest run: {slowest.name}, {slowest.seconds:.1f} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/sim_cost.py")
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/mixer")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        print(table(read_runs(args.folder), args.cores))
    except CostError as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
