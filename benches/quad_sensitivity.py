import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells import simulate  # noqa: E402
from cusp_cells.design import LO_QUAD  # noqa: E402
from cusp_cells.measure import offset  # noqa: E402
from cusp_cells.measure.conditions import LO_HZ, LO_PEAK_V, OFFSET_PERIODS, OFFSET_START_S  # noqa: E402

SWITCH_CURRENT = 0.35e-3
LOAD_OHM = 1e3
IF_LOAD_F = 1e-12
LO_BIAS_V = 0.9

DECK = """vsup vdd 0 {vdd}
xms1 ifp lop sp 0 sg13_lv_nmos w={ms1_w}u l={length}u ng={fingers} m=1
xms2 ifn lon sp 0 sg13_lv_nmos w={w}u l={length}u ng={full} m=1
xms3 ifp lon sn 0 sg13_lv_nmos w={w}u l={length}u ng={full} m=1
xms4 ifn lop sn 0 sg13_lv_nmos w={w}u l={length}u ng={full} m=1
isp sp 0 {current}
isn sn 0 {current}
rlp vdd ifp {load}
rln vdd ifn {load}
cfp ifp 0 {cload}
cfn ifn 0 {cload}
vlop lop 0 sin({bias} {peak} {lo})
vlon lon 0 sin({bias} {negative_peak} {lo})
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop}
wrdata offset.dat v(ifp) v(ifn)
.endc
"""


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    return limits["corner"]


def run_case(folder, corner, fingers):
    params = LO_QUAD
    deck = DECK.format(
        vdd=corner["vdd"], fingers=fingers, full=params.fingers_per_switch, length=params.length,
        ms1_w=round(params.finger_w * fingers, 4), w=params.width, current=SWITCH_CURRENT, load=LOAD_OHM,
        cload=IF_LOAD_F, bias=LO_BIAS_V, peak=LO_PEAK_V, negative_peak=-LO_PEAK_V, lo=LO_HZ,
        step=1 / LO_HZ / 40, stop=OFFSET_START_S + (OFFSET_PERIODS + 1) / LO_HZ)
    title = f"quad alone, {corner['name']}: ms1 drawn with {fingers} of {params.fingers_per_switch} fingers"
    simulate.run(folder, title, simulate.header(corner["process"], corner["temp"], corner["vdd"]), deck)
    return offset.measure(folder)["vos_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/quad_sensitivity.py")
    parser.add_argument("--out", default="build/study/quad_sensitivity")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    removed = range(0, LO_QUAD.fingers_per_switch)
    cases = [(corner, LO_QUAD.fingers_per_switch - count) for corner in corners() for count in removed]
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(
            lambda case: run_case(Path(args.out) / f"{case[0]['name']}_{case[1]}", *case), cases))

    print("| corner | " + " | ".join(f"{count} removed" for count in removed) + " |")
    print("|---|" + "---|" * len(removed))
    table = dict(zip(((corner["name"], fingers) for corner, fingers in cases), results))
    for corner in corners():
        row = [table[(corner["name"], LO_QUAD.fingers_per_switch - count)] for count in removed]
        print(f"| {corner['name']} | " + " | ".join(f"{value:.2f}" for value in row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
