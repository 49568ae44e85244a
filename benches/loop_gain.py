import argparse
import cmath
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells import simulate  # noqa: E402

# the loop is broken at the gate of the correction device, which the amplifier output drives
DRIVER = "cmo"
DRIVEN = "cmg"
DEVICE = "xmcc"

# the IF loads of the loop-gain table: capacitance a pin and resistance across the pins
LOADS = {"1p": ("1p", None), "5p_10k": ("5p", "10k")}

DECK = """.include {netlist}
vsup vdd 0 {vdd}
ven en 0 {vdd}
vss vss 0 0
rrfp rfp 0 25
rrfn rfn 0 25
rlop lop 0 50
rlon lon 0 50
cifp ifp 0 {cload}
cifn ifn 0 {cload}
{rdiff}
xdut vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer
.control
{body}
.endc
"""

# Both injections share one operating point. The first run drives the series source, the second the shunt
# current source; the series source stays in place at 0 V and reads the current into the driven side.
BODY = """op
print v(xdut.{driver}) v(ifp)
ac dec {points} {start} {stop}
alter @v.xdut.vinj[acmag] = 0
alter @i.xdut.iinj[acmag] = 1
ac dec {points} {start} {stop}
set wr_singlescale
set wr_vecnames
wrdata {data} ac1.v(xdut.{driver}) ac1.v(xdut.{driven}) ac2.i(v.xdut.vinj)
"""


class LoopError(RuntimeError):
    pass


def return_ratio(tv, ti):
    """Middlebrook's double injection: the loop's return ratio from the voltage ratio Tv and current ratio Ti
    measured at one point."""
    denominator = tv + ti + 2
    if denominator == 0:
        raise LoopError("Tv + Ti + 2 is zero, so the two injections do not determine the return ratio")
    return (tv * ti - 1) / denominator


def ratios(driver_v, driven_v, series_i):
    """Tv from the series voltage run (driver and driven side voltages) and Ti from the shunt current run (the
    current of the series source, which ngspice counts from the driven side into the source)."""
    if driven_v == 0 or series_i == 0:
        raise LoopError("no signal on the driven side of the injection point")
    tv = -driver_v / driven_v
    forward = -series_i
    returned = forward - 1
    ti = -returned / forward
    return tv, ti


def margins(frequencies, loop):
    """Unity-gain frequency and phase margin of a return ratio sampled at rising frequencies; the first crossing
    of |T| = 1 from above is taken, on a log scale between the two samples about it."""
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise LoopError("the return ratio needs at least two samples, one for each frequency")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError("the frequencies must rise")
    if abs(loop[0]) <= 1:
        raise LoopError(f"|T| is {abs(loop[0]):.3g} at the lowest frequency, so the loop has no gain to cross")
    if loop[0].real <= 0:
        raise LoopError(f"T is {loop[0]:.3g} at the lowest frequency, so the loop feeds back positively")
    for index in range(1, len(loop)):
        if abs(loop[index]) <= 1:
            before, after = loop[index - 1], loop[index]
            share = math.log(abs(before)) / (math.log(abs(before)) - math.log(abs(after)))
            frequency = math.exp(math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) -
                                                                                math.log(frequencies[index - 1])))
            phase_before = math.degrees(cmath.phase(before))
            step = math.degrees(cmath.phase(after / before))
            phase = phase_before + share * step
            # T is the return ratio, whose phase starts at 0 for negative feedback
            margin = 180 + ((phase + 180) % 360 - 180)
            return frequency, margin
    raise LoopError("|T| never falls to 1 over the frequencies given")


def read_runs(path):
    """Frequency, driver and driven voltages and the series current, as complex values, from wrdata's columns."""
    rows = []
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise LoopError(f"{path} is empty")
    for line in lines[1:]:
        words = line.split()
        if len(words) != 7:
            raise LoopError(f"{path}: unreadable line {line!r}")
        numbers = [float(word) for word in words]
        rows.append((numbers[0], complex(numbers[1], numbers[2]), complex(numbers[3], numbers[4]),
                     complex(numbers[5], numbers[6])))
    if not rows:
        raise LoopError(f"{path} holds no frequency")
    return rows


def loop_from(path):
    frequencies, loop = [], []
    for frequency, driver_v, driven_v, series_i in read_runs(path):
        frequencies.append(frequency)
        loop.append(return_ratio(*ratios(driver_v, driven_v, series_i)))
    return frequencies, loop


def injected(netlist, cell="gilbert_mixer"):
    """The netlist with the loop broken at the correction device's gate: a series source from the driver to the
    gate and a shunt current source at the driver, both inside the mixer."""
    text = Path(netlist).read_text()
    block = re.search(rf"(?ms)^\.SUBCKT {cell}\n.*?^\.ENDS", text)
    if not block:
        raise LoopError(f"{netlist}: no subcircuit {cell}")
    body = block[0]
    pattern = rf"(?m)^({DEVICE}\n\+ )(\S+) {DRIVER} "
    if len(re.findall(pattern, body)) != 1:
        raise LoopError(f"{netlist}: no {DEVICE} with its gate on {DRIVER}")
    body = re.sub(pattern, rf"\g<1>\g<2> {DRIVEN} ", body)
    sources = f"vinj {DRIVEN} {DRIVER} dc 0 ac 1\niinj 0 {DRIVER} dc 0 ac 0\n"
    body = body[:body.rindex(".ENDS")] + sources + ".ENDS"
    return text[:block.start()] + body + text[block.end():]


def body(start=1e3, stop=1e9, points=40, data="loop.dat"):
    """The analyses, for a circuit whose instance xdut holds the sources vinj and iinj about the nets cmo and
    cmg."""
    return BODY.format(driver=DRIVER, driven=DRIVEN, points=points, start=start, stop=stop, data=data)


def run(corner, netlist, folder, load, start=1e3, stop=1e9, points=40):
    cload, rdiff = LOADS[load]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    broken = folder / "injected.spice"
    broken.write_text(injected(netlist))
    deck = DECK.format(netlist=broken, vdd=corner["vdd"], cload=cload,
                       rdiff=f"rifd ifp ifn {rdiff}" if rdiff else "", body=body(start, stop, points))
    output = simulate.run(folder, f"common-mode loop gain at {corner['name']}, IF load {load}",
                          simulate.corner_header(corner), deck)
    frequencies, loop = loop_from(folder / "loop.dat")
    unity, margin = margins(frequencies, loop)
    return {"dc_db": 20 * math.log10(abs(loop[0])), "unity_mhz": unity / 1e6, "margin_deg": margin,
            "driver_v": simulate.printed(output, f"v(xdut.{DRIVER})"),
            "if_v": simulate.printed(output, "v(ifp)")}


def corners():
    return tomllib.loads((ROOT / "signoff" / "mixer.limits.toml").read_text())["corner"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/loop_gain.py")
    parser.add_argument("--netlist", required=True, help="a netlist whose gilbert_mixer holds the loop")
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "loop_gain"))
    args = parser.parse_args(argv)
    jobs = [(corner, load) for corner in corners() for load in LOADS]
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda job: run(job[0], Path(args.netlist).resolve(),
                                              Path(args.out) / f"{job[0]['name']}_{job[1]}", job[1]), jobs))
    print(f"Common-mode loop gain by double injection, {args.netlist}")
    print()
    print("| corner | IF load | T at 1 kHz dB | unity gain MHz | phase margin deg |")
    print("|---|---|---|---|---|")
    for (corner, load), values in zip(jobs, found):
        print(f"| {corner['name']} | {load} | {values['dc_db']:.1f} | {values['unity_mhz']:.2f} "
              f"| {values['margin_deg']:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
