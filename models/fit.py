import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells import simulate  # noqa: E402
from cusp_cells.behavioural import (MODEL, SOURCE, ModelError, compile_model, run_bench,  # noqa: E402
                                    typical_corner, wrapper)
from cusp_cells.design import MIXER  # noqa: E402

# the figures of the extracted run that the model is held to, by row, at the typical corner
ROWS = {"gain": "gain_db", "iip3": "iip3_dbm", "core_current": "idd_ma", "enable_settle": "settle_ns",
        "powerdown_current": "idd_ua"}


def typical_figures(run):
    """The typical corner's figures of a sign-off run of the mixer, and its IF common mode and mean offset."""
    run = Path(run)
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise ModelError(f"{values}: no such file")
    figures = {}
    offsets = []
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ROWS and row["where"] == "tt":
                figures[ROWS[row["row"]]] = float(row["value"])
            if row["row"] == "offset" and row["where"].startswith("tt,"):
                offsets.append(float(row["value"]))
    missing = [name for name in ROWS.values() if name not in figures]
    if missing or len(offsets) != 2:
        raise ModelError(f"{values}: no typical figure for {', '.join(missing) or 'the offset bounds'}")
    figures["vos_mv"] = sum(offsets) / 2

    log = run / "spec" / "enable" / "tt" / "post.log"
    if not log.is_file():
        raise ModelError(f"{log}: no such file")
    match = re.search(r"(?m)^if_cm_v = (\S+)", log.read_text())
    if not match:
        raise ModelError(f"{log}: no if_cm_v")
    figures["if_cm_v"] = float(match[1])
    return figures


def loads(folder):
    """One load resistor's resistance and one IF filter half's capacitance at the typical corner, from the kit."""
    width, length = MIXER.load_r
    side = MIXER.if_filter.unit_side
    units = MIXER.if_filter.units(MIXER.if_filter.groups[0])
    deck = f"""vr a 0 1
xr a 0 0 rppd w={width}u l={length}u b=0 m=1
vc c 0 dc 0 ac 1
""" + "\n".join(f"xc{index} c 0 cap_cmim w={side}u l={side}u m=1" for index in range(units)) + """
.control
op
print 1/(-i(vr))
ac lin 1 10meg 10meg
print imag(-i(vc))/(2*pi*10e6)
.endc
"""
    corner = typical_corner()
    header = simulate.header(corner["process"], corner["temp"], corner["vdd"])
    output = simulate.run(Path(folder) / "loads", "load resistor and IF filter half", header, deck)
    numbers = re.findall(r"(?m)^\S+ = (\S+)", output)
    if len(numbers) != 2:
        raise ModelError(f"the load run printed {len(numbers)} values, two expected")
    return float(numbers[0]), float(numbers[1])


def model(folder, values):
    path = Path(folder) / "gilbert_mixer_trial.sp"
    path.write_text(wrapper(values))
    return path


def fit(run, folder, source=SOURCE):
    """Parameters that give the typical figures of the run: the currents and loads in closed form, then the gain,
    the intercept and the enable time constant scaled on the benches until each is within 1 % of its figure."""
    figures = typical_figures(run)
    osdi = compile_model(source, Path(folder) / "osdi")
    resistance, capacitance = loads(folder)
    icm = (typical_corner()["vdd"] - figures["if_cm_v"]) / resistance
    values = {
        "gm": 10 ** (figures["gain_db"] / 20) / (2 / math.pi * resistance),
        "vip3": math.sqrt(2 * 50 * 1e-3 * 10 ** (figures["iip3_dbm"] / 10)),
        "rl": resistance,
        "cif": capacitance,
        "icm": icm,
        "ios": -figures["vos_mv"] * 1e-3 / resistance,
        "idd_on": figures["idd_ma"] * 1e-3,
        "idd_off": figures["idd_ua"] * 1e-6,
        "tau": figures["settle_ns"] * 1e-9 / math.log(100),
        # 0.16 V of LO steers the quad halfway; at 0.02 V it switched within 2 ps, between the two-tone bench's
        # 20 ps time points, and its products then followed the step size, and 0.2 V still failed the slope check
        "vsw": 0.3,
        "rin": 10e3,
    }
    for attempt in range(4):
        gain = run_bench(folder, osdi, model(folder, values), "conversion")["gain_db"]
        values["gm"] *= 10 ** ((figures["gain_db"] - gain) / 20)
        settle = run_bench(folder, osdi, model(folder, values), "enable")["settle_ns"]
        values["tau"] *= figures["settle_ns"] / settle
        if abs(gain - figures["gain_db"]) < 0.09 and abs(settle / figures["settle_ns"] - 1) < 0.01:
            break
    else:
        raise ModelError("the gain and the settling did not converge in four rounds")
    for attempt in range(3):
        iip3 = run_bench(folder, osdi, model(folder, values), "twotone")["iip3_dbm"]
        if abs(iip3 - figures["iip3_dbm"]) < 0.1:
            break
        values["vip3"] *= 10 ** ((figures["iip3_dbm"] - iip3) / 20)
    else:
        raise ModelError("the intercept did not converge in three rounds")
    return figures, values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python models/fit.py")
    parser.add_argument("run", help="a sign-off run folder of the mixer, such as build/signoff/mixer")
    parser.add_argument("--name", required=True, help="the run's name, written into the parameter file")
    parser.add_argument("--out", default=str(MODEL))
    parser.add_argument("--work", default=str(ROOT / "build" / "model_fit"))
    args = parser.parse_args(argv)
    try:
        figures, values = fit(args.run, args.work)
    except (ModelError, simulate.SimulationError) as error:
        parser.exit(1, f"{parser.prog}: {error}\n")

    lines = [f"* generated by python models/fit.py from {args.name}; do not edit",
             "* figures of that run at tt: " + " ".join(f"{name}={value:.6g}" for name, value in figures.items()),
             wrapper(values)]
    Path(args.out).write_text("\n".join(lines))
    print(Path(args.out).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
