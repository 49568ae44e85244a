import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cusp_cells.kit import kit_dir  # noqa: E402

# mixer instance: its primitive's test cell, and the test cell's ports as mixer nets
PRIMITIVES = {
    "mn1": ("diff_pair_n", {"gp": "gnp", "gn": "gnn", "dp": "xp", "dn": "xn", "s": "vss", "vss": "vss"}),
    "mb1": ("diff_pair_p", {"gp": "gpp", "gn": "gpn", "dp": "xp", "dn": "xn", "s": "vdd", "vdd": "vdd"}),
    "ms": ("lo_quad", {"sp": "xp", "sn": "xn", "lop": "glp", "lon": "gln", "ifp": "ifp", "ifn": "ifn", "vss": "vss"}),
    "cn": ("mim_array", {"tp": "gnp", "tn": "gnn", "bp": "rfp", "bn": "rfn", "vss": "vss"}),
    "cp": ("mim_array", {"tp": "gpp", "tn": "gpn", "bp": "rfp", "bn": "rfn", "vss": "vss"}),
    "cl": ("mim_array", {"tp": "glp", "tn": "gln", "bp": "lop", "bn": "lon", "vss": "vss"}),
}
QUIET = {"vss", "vdd", "untied_substrate"}
GROUND = "vss"

# Routes of the planned floorplan, sized from the primitives' cells: net, layer, length and width in um, and the
# mirrored net beside it with its spacing in um, or None where the two halves run far apart.
ROUTES = [
    ("xp", "metal3", 60.0, 1.0, ("xn", 2.0)),
    ("xn", "metal3", 60.0, 1.0, None),
    ("gnp", "metal3", 20.0, 0.5, None),
    ("gnn", "metal3", 20.0, 0.5, None),
    ("gpp", "metal4", 45.0, 0.5, None),
    ("gpn", "metal4", 45.0, 0.5, None),
    ("glp", "metal3", 25.0, 0.5, None),
    ("gln", "metal3", 25.0, 0.5, None),
    ("ifp", "metal3", 40.0, 1.0, None),
    ("ifn", "metal3", 40.0, 1.0, None),
    ("rfp", "metal4", 60.0, 2.0, ("rfn", 4.0)),
    ("rfn", "metal4", 60.0, 2.0, None),
    ("lop", "metal5", 30.0, 2.0, None),
    ("lon", "metal5", 30.0, 2.0, None),
]

# Routes of revision B's compact floorplan: mn1 and mb1 against the quad, so that xp and xn run 15 um, and cp beside
# cn, so that both gate lanes are short. The RF lines pass both coupling arrays side by side.
ROUTES_B = [
    ("xp", "metal3", 15.0, 1.0, ("xn", 2.0)),
    ("xn", "metal3", 15.0, 1.0, None),
    ("gnp", "metal3", 20.0, 0.5, None),
    ("gnn", "metal3", 20.0, 0.5, None),
    ("gpp", "metal4", 25.0, 0.5, None),
    ("gpn", "metal4", 25.0, 0.5, None),
    ("glp", "metal3", 25.0, 0.5, None),
    ("gln", "metal3", 25.0, 0.5, None),
    ("ifp", "metal3", 40.0, 1.0, None),
    ("ifn", "metal3", 40.0, 1.0, None),
    ("rfp", "metal4", 80.0, 2.0, ("rfn", 4.0)),
    ("rfn", "metal4", 80.0, 2.0, None),
    ("lop", "metal5", 30.0, 2.0, None),
    ("lon", "metal5", 30.0, 2.0, None),
]

# revision B's RF coupling arrays, extracted as cells of a library of their own
ARRAYS_B = {"cn": "study_b_coupling_n", "cp": "study_b_coupling_p"}

# the estimate of the review of the schematic, applied as it was given
REVIEW = {
    ("xp", GROUND): 40e-15, ("xn", GROUND): 40e-15, ("xn", "xp"): 21e-15,
    ("gnn", "gnp"): 28e-15, ("gpn", "gpp"): 28e-15,
    ("glp", GROUND): 25e-15, ("gln", GROUND): 25e-15, ("gln", "glp"): 33e-15,
}

# 1 fF from LO gate nets to RF gate nets, on top of the estimate
COUPLED = {
    "lo_rf_both": {("glp", "gnp"): 1e-15, ("gln", "gnn"): 1e-15},
    "lo_rf_one": {("glp", "gnp"): 1e-15},
    "lo_rf_balanced": {("glp", "gnp"): 1e-15, ("glp", "gnn"): 1e-15},
    "lo_rf_pmos": {("glp", "gpp"): 1e-15, ("gln", "gpn"): 1e-15},
}

BENCHES = {
    "conversion": ("gain_db", "idd_ma"),
    "twotone": ("iip3_dbm", "slope_lower", "slope_upper"),
    "enable": ("settle_ns", "oxide_v"),
    "powerdown": ("idd_ua", "oxide_v"),
    "offset": ("vos_mv",),
}
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")


class StudyError(RuntimeError):
    pass


def metal_constants():
    """Nominal area, perimeter and sidewall capacitance of each metal from the kit's Magic extraction rules, in
    aF/um^2, aF/um, and (aF/um, um offset)."""
    path = kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            layer = words[2]
            key = (layer, words[0])
            if key in found:
                continue
            found[key] = (float(words[3]), float(words[4])) if words[0] == "defaultsidewall" else float(words[3])
    return found


def route_caps(routes=ROUTES):
    constants = metal_constants()
    caps = {}
    for net, layer, length, width, beside in routes:
        try:
            area = constants[(layer, "defaultareacap")]
            perimeter = constants[(layer, "defaultperimeter")]
            sidewall, offset = constants[(layer, "defaultsidewall")]
        except KeyError:
            raise StudyError(f"the kit's extraction rules give no capacitance for {layer}") from None
        add(caps, net, GROUND, length * (width * area + 2 * perimeter) * 1e-18)
        if beside:
            other, space = beside
            add(caps, net, other, length * sidewall / (space + offset) * 1e-18)
    return caps


def add(caps, first, second, value):
    if first == second:
        return
    key = tuple(sorted((first, second)))
    caps[key] = caps.get(key, 0.0) + value


def extracted_caps(path, ports):
    """Wiring capacitance of one extracted primitive, summed between the mixer nets that its ports become."""
    text = Path(path).read_text()
    header = re.search(r"(?m)^\.subckt\s+\S+\s+(.*)$", text, re.I)
    if not header:
        raise StudyError(f"{path}: no .subckt line")
    missing = set(header[1].split()) - set(ports)
    if missing:
        raise StudyError(f"{path}: ports {', '.join(sorted(missing))} have no mixer net")
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise StudyError(f"{path}: unreadable capacitor line {line!r}")
        nets = []
        for node in words[1:3]:
            port = node.split("__")[0]
            if port in QUIET or port == "0":
                nets.append(GROUND)
            elif port in ports:
                nets.append(GROUND if ports[port] in QUIET else ports[port])
            else:
                raise StudyError(f"{path}: node {node} belongs to no port")
        add(caps, *nets, float(words[3]))
    return caps


def primitives_b():
    """PRIMITIVES with revision B's coupling arrays in place of the drawn ones."""
    found = dict(PRIMITIVES)
    for instance, cell in ARRAYS_B.items():
        found[instance] = (cell, PRIMITIVES[instance][1])
    return found


def array_library(params, folder):
    """A library file of revision B's RF coupling arrays, which the build turns into cells that signoff extracts."""
    coupling = dict(zip(("cn", "cp"), params.rf_couplings))
    lines = ['name = "study_b_arrays"']
    for instance, cell in ARRAYS_B.items():
        array = coupling[instance]
        rows = ", ".join("[" + ", ".join(f'"{group}"' for group in row) + "]" for row in array.assignment)
        lines += ["", "[[cell]]", f'name = "{cell}"', 'primitive = "mim_array"', f"unit_side = {array.unit_side}",
                  f"rows = {array.rows}", f"columns = {array.columns}", f"assignment = [{rows}]",
                  f"dummy_rings = {array.dummy_rings}"]
    path = Path(folder) / "study_b_arrays.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def extract_arrays(params, folder):
    library = array_library(params, folder)
    out = Path(folder) / "arrays"
    for command in ([sys.executable, "-m", "cusp_cells.build", "library", str(library), "--out", str(out)],
                    ["signoff", "extract", str(out / "study_b_arrays.toml"), *ARRAYS_B.values()]):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise StudyError(f"{' '.join(command[:4])} failed:\n{(done.stdout + done.stderr)[-1500:]}")


def estimate(extracted_folder, routes=ROUTES, primitives=PRIMITIVES):
    caps = route_caps(routes)
    for instance, (cell, ports) in primitives.items():
        path = Path(extracted_folder) / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"{path} is missing; run signoff extract on the primitives first")
        for (first, second), value in extracted_caps(path, ports).items():
            add(caps, first, second, value)
    return caps


def annotated(netlist, caps, cell="gilbert_mixer"):
    """The netlist with the capacitors added inside the cell's subcircuit. Another cell than gilbert_mixer is
    renamed to it, because the benches instantiate gilbert_mixer."""
    lines = Path(netlist).read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise StudyError(f"{netlist}: no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].strip().lower().startswith(".ends")),
               None)
    if end is None:
        raise StudyError(f"{netlist}: {cell} has no .ends")
    added = [f"cwire{index} {first} {second} {value:.4e}"
             for index, ((first, second), value) in enumerate(sorted(caps.items()))]
    if cell != "gilbert_mixer":
        if any(re.match(r"\.subckt\s+gilbert_mixer\s*$", line, re.I) for line in lines):
            raise StudyError(f"{netlist}: holds gilbert_mixer as well as {cell}")
        lines[start] = re.sub(rf"{cell}\b", "gilbert_mixer", lines[start])
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def study_config(variant, netlist, folder):
    """A copy of the mixer configuration that simulates the given netlist; its own name keeps its runs apart."""
    text = (ROOT / "signoff" / "mixer.toml").read_text()
    original = 'schematic = "build/spice/gilbert_mixer.spice"'
    if original not in text:
        raise StudyError("signoff/mixer.toml no longer names build/spice/gilbert_mixer.spice")
    text = text.replace(original, f'schematic = "{netlist.relative_to(ROOT)}"')
    path = folder / f"mixer_{variant}.toml"
    path.write_text(text)
    return path


def simulate(config, bench, samples):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for corner in CORNERS:
        match = re.search(rf"(?m)^{bench} {corner}: (.*)$", done.stdout)
        if match:
            found[corner] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", match[1])}
    if samples:
        values = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "values.csv"
        if values.is_file():
            with open(values) as handle:
                for row in csv.DictReader(handle):
                    corner = row["where"].split(",")[0]
                    found.setdefault(corner, {}).setdefault("spread", []).append(float(row["value"]))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        for corner in missing:
            found[corner] = {"fails": " ".join(tail)[:200]}
    return found


def rows(config, bench):
    """Every row that signoff sim judged on one bench, at each corner and condition, from its values.csv, with the
    status it printed for the row."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    status = dict(re.findall(r"(?m)^row (\w+), (met|missed|not measured)", done.stdout))
    values = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / "values.csv"
    found = []
    if values.is_file():
        with open(values) as handle:
            found = [dict(row, status=status.get(row["row"], "-")) for row in csv.DictReader(handle)]
    if not found:
        tail = " ".join((done.stdout + done.stderr).strip().splitlines()[-3:])[:300]
        found = [{"row": f"({bench})", "where": "-", "value": "fails", "unit": "", "status": tail}]
    return found


def bench_names():
    return re.findall(r'(?m)^name = "(\w+)"\s*\ndeck', (ROOT / "signoff" / "mixer.toml").read_text())


def revision_b(args, folder):
    """Revision B's schematic, bare and with the wiring estimate of its compact floorplan, through every bench of
    the mixer's configuration with the rows' own conditions and samples."""
    from cusp_cells import design

    netlist = Path(args.netlist)
    extract_arrays(design.MIXER_B, folder)
    wiring = estimate(args.extracted, ROUTES_B, primitives_b())
    variants = {"schematic": {}, "estimate": wiring}
    chosen = args.variants.split(",") if args.variants else list(variants)
    unknown = [name for name in chosen if name not in variants]
    if unknown:
        raise StudyError(f"unknown variant {', '.join(unknown)}; known: {', '.join(variants)}")
    benches = args.benches.split(",") if args.benches else bench_names()

    jobs = []
    for variant in chosen:
        path = folder / f"gilbert_mixer_b_{variant}.spice"
        path.write_text(annotated(netlist, variants[variant], "gilbert_mixer_b"))
        config = study_config(f"b_{variant}", path, folder)
        jobs += [(variant, config, bench) for bench in benches]

    # signoff sim runs the four corners of one bench in parallel
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: rows(job[1], job[2]), jobs))

    nodes = {net: sum(value for pair, value in wiring.items() if net in pair) for net in ("xp", "xn")}
    report = ["Wiring estimate of revision B (fF)", "", "| net | other net | fF |", "|---|---|---|"]
    report += [f"| {first} | {second} | {value * 1e15:.2f} |" for (first, second), value in sorted(wiring.items())]
    report += ["", "Total on each quad node: " + ", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in
                                                        nodes.items())]
    for variant in chosen:
        report += ["", f"Variant {variant}", "", "| row | where | value | unit | status |", "|---|---|---|---|---|"]
        for (name, _, bench), found in zip(jobs, results):
            if name == variant:
                report += [f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | {row['status']} |"
                           for row in found]
    return report


def cell(figures, name):
    if "fails" in figures:
        return "fails"
    if name == "vos_mv" and "spread" in figures:
        return f"{min(figures['spread']):.1f}, {max(figures['spread']):.1f}"
    return f"{figures[name]:.2f}" if name in figures else "-"


def table(title, results, benches):
    columns = [f"{bench}.{name}" for bench in benches for name in BENCHES[bench]]
    lines = [f"{title}", "", "| corner | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(cell(results[bench][corner], name)
                                                   for bench in benches for name in BENCHES[bench]) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/prelayout.py")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "gilbert_mixer.spice"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "prelayout"))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--variants", help="default: schematic,estimate,review and the LO-to-RF couplings for "
                                               "gilbert_mixer, schematic,estimate for gilbert_mixer_b")
    parser.add_argument("--cell", default="gilbert_mixer", choices=("gilbert_mixer", "gilbert_mixer_b"))
    parser.add_argument("--benches", help="gilbert_mixer_b only: benches to run (default: every bench)")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.cell == "gilbert_mixer_b":
        if args.netlist == str(ROOT / "build" / "spice" / "gilbert_mixer.spice"):
            args.netlist = str(ROOT / "build" / "spice" / "gilbert_mixer_b.spice")
        text = "\n".join(revision_b(args, folder)) + "\n"
        (folder / "report.md").write_text(text)
        print(text)
        return 0
    args.variants = args.variants or "schematic,estimate,review," + ",".join(COUPLED)

    wiring = estimate(args.extracted)
    variants = {"schematic": {}, "estimate": wiring, "review": REVIEW}
    for name, extra in COUPLED.items():
        caps = dict(wiring)
        for (first, second), value in extra.items():
            add(caps, first, second, value)
        variants[name] = caps

    chosen = args.variants.split(",")
    unknown = [name for name in chosen if name not in variants]
    if unknown:
        raise StudyError(f"unknown variant {', '.join(unknown)}; known: {', '.join(variants)}")

    report = ["Wiring estimate (fF)", "", "| net | other net | fF |", "|---|---|---|"]
    report += [f"| {first} | {second} | {value * 1e15:.2f} |" for (first, second), value in sorted(wiring.items())]

    jobs = []
    for variant in chosen:
        netlist = folder / f"gilbert_mixer_{variant}.spice"
        netlist.write_text(annotated(args.netlist, variants[variant]))
        config = study_config(variant, netlist, folder)
        benches = list(BENCHES) if variant in ("schematic", "estimate", "review") else ["offset"]
        for bench in benches:
            samples = args.samples if bench == "offset" and variant in ("schematic", "estimate", "review") else 0
            jobs.append((variant, config, bench, samples))

    # signoff sim runs the four corners of one bench in parallel
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: simulate(*job[1:]), jobs))
    found = {}
    for (variant, _, bench, _), result in zip(jobs, results):
        found.setdefault(variant, {})[bench] = result
    for variant in chosen:
        report += ["", table(f"Variant {variant}", found[variant], list(found[variant]))]

    text = "\n".join(report) + "\n"
    (folder / "report.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
