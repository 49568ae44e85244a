"""The shortened benches against longer or finer runs of themselves, on a netlist of the mixer, outside CI.

    .venv/bin/python benches/cost_study.py step --steps 10 12.5 15 20
    .venv/bin/python benches/cost_study.py settling
    .venv/bin/python benches/cost_study.py enable
    .venv/bin/python benches/cost_study.py powerdown
"""
import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sim_cost  # noqa: E402
from cusp_cells import simulate  # noqa: E402
from cusp_cells.measure import enable, powerdown, twotone  # noqa: E402
from cusp_cells.measure.conditions import LO_HZ  # noqa: E402
from cusp_cells.measure.offset import window_mean  # noqa: E402
from cusp_cells.measure.table import read_table  # noqa: E402

DECK = ROOT / "benches" / "twotone.sp"
ENABLE_DECK = ROOT / "benches" / "enable.sp"
TRAN = re.compile(r"^tran 10p (\S+) 0 (\S+)$", re.M)
# the enable run as it was before, whose last period began 390 ns after en
ENABLE_LONG_NS = 500
POWERDOWN_DECK = ROOT / "benches" / "powerdown.sp"
# the power-down run stretched until the current no longer falls, read in windows of the bench's length
POWERDOWN_LONG_NS = 2000
POWERDOWN_STARTS_NS = (100, 500, 1000, 1500, 1958)
LEVEL = re.compile(r"^vlevel level 0 pwl\(.*\)$", re.M)

# settling variants: the run stretched so that a window 800 ns after the bench's last one can be compared with it,
# and the upper level held for the whole run, so that the bench's only window at it can be compared with a later one
LONG_STOP_NS = 2200
SETTLED_LOW = (1800e-9, 2200e-9)
HELD_HIGH_STOP_NS = 1350
SETTLED_HIGH = (950e-9, 1350e-9)


def corners(limits):
    config = tomllib.loads(Path(limits).read_text())
    return {corner["name"]: corner for corner in config["corner"]}


def deck_body(step_ps=None, stop_ns=None, held_high=False, options=None):
    text = simulate.body(DECK)
    if options:
        text, count = re.subn(r"^\.options klu\b.*$", f".options klu {options}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{DECK}: no '.options klu' line")
    match = TRAN.search(text)
    if not match or not LEVEL.search(text):
        raise SystemExit(f"{DECK}: no tran line or level source of the expected form")
    stop = f"{stop_ns}n" if stop_ns else match[1]
    step = f"{step_ps}p" if step_ps else match[2]
    text = TRAN.sub(f"tran 10p {stop} 0 {step}", text)
    if held_high:
        text = LEVEL.sub("vlevel level 0 {high_emf/2}", text)
    return text


def simulate_corner(corner, netlist, folder, body):
    simulate.run(folder, f"twotone study at {corner['name']}", simulate.corner_header(corner), f".include {netlist}",
                 body, timeout=3600)
    cost = sim_cost.read_run("twotone", folder / "run.log")
    return read_table(folder / twotone.DATA, twotone.COLUMNS), cost


def run_stretched(corner, netlist, folder, deck, stop, stop_ns):
    """One run of a bench deck whose first transient, of length stop (as the deck writes it), ends at stop_ns
    instead; the deck as it is without stop_ns."""
    body = simulate.body(deck)
    if stop_ns:
        body, count = re.subn(rf"^tran 10p {re.escape(stop)} 0 10p$", f"tran 10p {stop_ns}n 0 10p", body, count=1,
                              flags=re.M)
        if count != 1:
            raise SystemExit(f"{deck}: no tran line of {stop}")
    simulate.run(folder, f"{deck.stem} study at {corner['name']}", simulate.corner_header(corner),
                 f".include {netlist}", body, timeout=3600)


def enable_job(corner, netlist, out, stop_ns):
    """Settling and oxide figure of the enable bench, with its first run ending at stop_ns if given."""
    folder = out / f"{corner['name']}_enable_{stop_ns or 'bench'}"
    try:
        run_stretched(corner, netlist, folder, ENABLE_DECK, f"{enable.STOP_S * 1e9:g}n", stop_ns)
        return enable.measure(folder), sim_cost.read_run("enable", folder / "run.log"), None
    except Exception as error:
        return None, None, str(error).splitlines()[0][:80]


def products(table, span):
    _, found = twotone.sides(table, *span)
    return [found[side][1] for side in twotone.SIDES]


def step_job(corner, step, netlist, out, options=None):
    folder = out / f"{corner['name']}_{step}ps"
    try:
        _, cost = simulate_corner(corner, netlist, folder, deck_body(step_ps=step, options=options))
        figures = twotone.measure(folder)
        return corner["name"], step, figures, cost, None
    except Exception as error:
        return corner["name"], step, None, None, str(error).splitlines()[0][:80]


def settling_job(corner, netlist, out):
    name = corner["name"]
    try:
        table, _ = simulate_corner(corner, netlist, out / f"{name}_long", deck_body(stop_ns=LONG_STOP_NS))
        settled = products(table, SETTLED_LOW)
        low = [later - bench for later, bench in zip(settled, products(table, twotone.LATER))]
        early = [later - bench for later, bench in zip(settled, products(table, twotone.EARLIER))]
        table, _ = simulate_corner(corner, netlist, out / f"{name}_held", deck_body(stop_ns=HELD_HIGH_STOP_NS,
                                                                                   held_high=True))
        high = [later - bench for later, bench in zip(products(table, SETTLED_HIGH), products(table, twotone.HIGH))]
        return name, {"low_later": low, "low_earlier": early, "high": high}, None
    except Exception as error:
        return name, None, str(error).splitlines()[0][:80]


def powerdown_job(corner, netlist, out):
    """Mean supply current in windows of the bench's 100 LO periods along a stretched power-down run, in A."""
    folder = out / f"{corner['name']}_powerdown_long"
    try:
        run_stretched(corner, netlist, folder, POWERDOWN_DECK, "142n", POWERDOWN_LONG_NS)
        table = read_table(folder / powerdown.DATA, powerdown.COLUMNS)
        span = powerdown.PERIODS / LO_HZ
        currents = [-window_mean(table["time"], table["i(vsup)"], start * 1e-9, start * 1e-9 + span)
                    for start in POWERDOWN_STARTS_NS]
        return currents, sim_cost.read_run("powerdown", folder / "run.log"), None
    except Exception as error:
        return None, None, str(error).splitlines()[0][:80]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/cost_study.py")
    parser.add_argument("study", choices=["step", "settling", "enable", "powerdown"])
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "gilbert_mixer.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "mixer.limits.toml"))
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--steps", nargs="+", type=float, default=[10, 12.5, 15, 20], help="largest steps in ps")
    parser.add_argument("--options", help="ngspice options in place of the two-tone deck's own, such as reltol=1e-3")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "twotone"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        parser.error(f"no netlist {netlist}")
    known = corners(args.limits)
    chosen = [known[name] for name in (args.corners or known)]
    out = Path(args.out)

    if args.study == "step":
        jobs = [(corner, step) for corner in chosen for step in args.steps]
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda job: step_job(*job, netlist, out, args.options), jobs))
        reference = {name: figures for name, step, figures, _, _ in results if step == args.steps[0] and figures}
        print(f"| corner | step (ps) | IIP3 (dBm) | against {args.steps[0]:g} ps (dB) | IIP3 at -25 dBm "
              "| slopes (dB/dB) | drift (dB) | points | s |")
        print("|---|---|---|---|---|---|---|---|---|")
        for name, step, figures, cost, error in results:
            if error:
                print(f"| {name} | {step:g} | fails: {error} | | | | | | |")
                continue
            against = figures["iip3_dbm"] - reference[name]["iip3_dbm"] if name in reference else float("nan")
            print(f"| {name} | {step:g} | {figures['iip3_dbm']:.3f} | {against:+.3f} | {figures['iip3_high_dbm']:.3f} "
                  f"| {figures['slope_lower']:.3f}, {figures['slope_upper']:.3f} | {figures['drift_db']:.3f} "
                  f"| {cost.points} | {cost.seconds:.0f} |")
        return 0 if all(error is None for *_, error in results) else 1

    if args.study == "powerdown":
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda corner: powerdown_job(corner, netlist, out), chosen))
        print("| corner | " + " | ".join(f"from {start} ns (nA)" for start in POWERDOWN_STARTS_NS) + " | points | s |")
        print("|---" * (len(POWERDOWN_STARTS_NS) + 3) + "|")
        for corner, (currents, cost, error) in zip(chosen, results):
            if error:
                print(f"| {corner['name']} | fails: {error} |" + " |" * (len(POWERDOWN_STARTS_NS) + 1))
                continue
            print(f"| {corner['name']} | " + " | ".join(f"{value * 1e9:.1f}" for value in currents)
                  + f" | {cost.points} | {cost.seconds:.0f} |")
        return 0 if all(error is None for *_, error in results) else 1

    if args.study == "enable":
        jobs = [(corner, stop) for corner in chosen for stop in (None, ENABLE_LONG_NS)]
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda job: enable_job(*job[:1], netlist, out, job[1]), jobs))
        print("| corner | run | settle_ns | oxide_v | points | s |")
        print("|---|---|---|---|---|---|")
        for (corner, stop), (figures, cost, error) in zip(jobs, results):
            run = f"{stop} ns" if stop else f"bench, {enable.STOP_S * 1e9:g} ns"
            if error:
                print(f"| {corner['name']} | {run} | fails: {error} | | | |")
                continue
            print(f"| {corner['name']} | {run} | {figures['settle_ns']:.2f} | {figures['oxide_v']:.4f} "
                  f"| {cost.points} | {cost.seconds:.0f} |")
        return 0 if all(error is None for *_, error in results) else 1

    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda corner: settling_job(corner, netlist, out), chosen))
    print("| corner | products in the figure's window (dB) | in the earlier window (dB) | at -25 dBm (dB) |")
    print("|---|---|---|---|")
    for name, found, error in results:
        if error:
            print(f"| {name} | fails: {error} | | |")
            continue
        cells = [", ".join(f"{value:+.3f}" for value in found[key]) for key in ("low_later", "low_earlier", "high")]
        print(f"| {name} | {' | '.join(cells)} |")
    return 0 if all(error is None for *_, error in results) else 1


if __name__ == "__main__":
    sys.exit(main())
