import math
import re
from pathlib import Path

from . import design
from .params import MimParams, MirrorParams, PairParams, QuadParams

# the bench of each kind of cell, named as the measure script that reads it
BENCHES = {PairParams: "pair", MirrorParams: "mirror", QuadParams: "quad", MimParams: "mimarray"}

# Each pair and mirror runs at the current density of the mixer's own: the pairs' tails and the bias mirror's
# reference, scaled by W/L.
PAIR_CURRENT = {"nmos": (design.TRANSCONDUCTOR, 1.8e-3), "pmos": (design.BLEEDER, 1.1e-3)}
MIRROR_CURRENT = (design.BIAS_MIRROR, 11e-6)

# transconductor gate bias of the MiM bench, and the quad's channel voltage and drain step
MIM_TOP_BIAS = 0.75
QUAD_CHANNEL = 0.35
QUAD_STEP = 0.01

RAILS = {"vss": "vss", "vdd": "vdd"}
NAME = re.compile(r"[a-z][a-z0-9_]*")


class BenchError(ValueError):
    pass


def bench_of(cell):
    """The name of the cell's bench, or None for a cell with no balance bench."""
    return BENCHES.get(type(cell.params))


def pair_squares(params: PairParams):
    return params.width / params.length


def mirror_squares(params: MirrorParams):
    return params.width("ref") / params.length


def pair_current(params: PairParams):
    """Tail current in A at the density of the mixer's pair of the same device type."""
    reference, current = PAIR_CURRENT[params.device]
    return current * pair_squares(params) / pair_squares(reference)


def mirror_current(params: MirrorParams):
    """Reference current in A at the density of the mixer's bias mirror."""
    reference, current = MIRROR_CURRENT
    return current * mirror_squares(params) / mirror_squares(reference)


def bench_current(cell, currents):
    """The current given for the cell, else the one that its density gives."""
    current = (currents or {}).get(cell.name)
    if current is None:
        return pair_current(cell.params) if isinstance(cell.params, PairParams) else mirror_current(cell.params)
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) \
            or current <= 0:
        raise BenchError(f"{cell.name}: bench current {current!r} is not a positive number of amperes")
    return float(current)


def instance(cell, nodes):
    """An instance of cell with each port on its node or its rail."""
    order = []
    for port in cell.ports:
        node = nodes.get(port) or RAILS.get(port)
        if node is None:
            raise BenchError(f"{cell.name}: the bench has no node for port {port}")
        order.append(node)
    return f"x{cell.name} {' '.join(order)} {cell.name}"


def drawn_lines(bench, lines):
    """Control lines that write what was drawn of each cell to BENCH.drawn, for the measure script."""
    return [f'echo "{line}" {">" if index == 0 else ">>"} {bench}.drawn' for index, line in enumerate(lines)]


def deck(title, circuit, control):
    return "\n".join([title, *circuit, "", ".control", "set wr_singlescale", "set wr_vecnames", *control,
                      ".endc", ".end", ""])


def checked(cells, kind):
    if not cells:
        raise BenchError(f"a {BENCHES[kind]} bench needs at least one cell")
    names = set()
    for cell in cells:
        if not isinstance(cell.params, kind):
            raise BenchError(f"{cell.name} is not a {BENCHES[kind]} cell")
        if not NAME.fullmatch(cell.name):
            raise BenchError(f"cell name {cell.name!r} is not lower-case letters, digits and _, starting with a letter")
        if cell.name in names:
            raise BenchError(f"{cell.name} is in the bench twice")
        names.add(cell.name)
    return cells


def pair_deck(cells, currents=None):
    """Systematic input offset of each pair, its gate common mode servoed so that its tail node sits on its rail,
    as the mixer's sources do."""
    circuit = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vin vin 0 0"]
    columns, drawn = [], []
    for cell in checked(cells, PairParams):
        name, device = cell.name, cell.params.device
        tail = bench_current(cell, currents)
        nodes = {port: f"{port}_{name}" for port in ("gp", "gn", "dp", "dn", "s")}
        circuit.append("")
        if device == "nmos":
            circuit += [f"* {name}: tail sink to vss",
                        f"ecm_{name} cm_{name} 0 0 s_{name} 1e4",
                        f"vdp_{name} cm_{name} dp_{name} 0",
                        f"vdn_{name} cm_{name} dn_{name} 0",
                        f"itail_{name} s_{name} 0 {tail:.6g}"]
        else:
            circuit += [f"* {name}: tail source from vdd",
                        f"ecm_{name} cm_{name} vdd vdd s_{name} 1e4",
                        f"vdp_{name} dp_{name} cm_{name} 0",
                        f"vdn_{name} dn_{name} cm_{name} 0",
                        f"itail_{name} vdd s_{name} {tail:.6g}"]
        circuit += [f"egp_{name} gp_{name} cm_{name} vin 0 0.5",
                    f"egn_{name} gn_{name} cm_{name} vin 0 -0.5",
                    instance(cell, nodes)]
        columns += [f"i(vdp_{name})", f"i(vdn_{name})"]
        drawn.append(f"{name} device={device}")
    control = ["dc vin -0.05 0.05 0.00025", f"wrdata pair.dat {' '.join(columns)}", *drawn_lines("pair", drawn)]
    return deck("* pair: systematic input offset of each differential pair as drawn", circuit, control)


def mirror_deck(cells, currents=None):
    """Output currents of each mirror, every output held at its reference's voltage."""
    circuit = ["vsup vdd 0 {vdd}", "vss vss 0 0"]
    columns, drawn = [], []
    for cell in checked(cells, MirrorParams):
        name, params = cell.name, cell.params
        reference = bench_current(cell, currents)
        nodes = {group: f"{group}_{name}" for group in params.groups}
        circuit.append("")
        if params.device == "pmos":
            circuit += [f"* {name}: reference sunk to ground",
                        f"vsref_{name} ref_{name} sink_{name} 0",
                        f"iref_{name} sink_{name} 0 {reference:.6g}"]
        else:
            circuit += [f"* {name}: reference fed from vdd",
                        f"iref_{name} vdd feed_{name} {reference:.6g}",
                        f"vsref_{name} feed_{name} ref_{name} 0"]
        for group in params.groups[1:]:
            # each meter reads the output current positive, out of a PMOS drain or into an NMOS one
            meter = (f"{group}_{name} hold{group}_{name}" if params.device == "pmos"
                     else f"hold{group}_{name} {group}_{name}")
            circuit += [f"e{group}_{name} hold{group}_{name} 0 ref_{name} 0 1",
                        f"v{group}_{name} {meter} 0"]
        circuit.append(instance(cell, nodes))
        columns += [f"i(vsref_{name})"] + [f"i(v{group}_{name})" for group in params.groups[1:]]
        ratios = " ".join(f"{group}={ratio}" for group, ratio in zip(params.groups, params.ratios))
        drawn.append(f"{name} device={params.device} {ratios}")
    control = ["op", f"wrdata mirror.dat {' '.join(columns)}", *drawn_lines("mirror", drawn)]
    return deck("* mirror: output currents of each current mirror against its drawn ratios", circuit, control)


def quad_deck(cells):
    """Each switch's on-resistance, channels at the quad node's voltage; phase 0 turns lop on, phase 1 lon."""
    circuit = [f".param vchannel={QUAD_CHANNEL:g}", f".param vstep={QUAD_STEP:g}", "vss vss 0 0",
               "vphase phase 0 0", "blop lop 0 v = {vdd}*(1-v(phase))", "blon lon 0 v = {vdd}*v(phase)"]
    columns, drawn = [], []
    for cell in checked(cells, QuadParams):
        name = cell.name
        nodes = {"sp": f"sp_{name}", "sn": f"sn_{name}", "lop": "lop", "lon": "lon", "ifp": f"ifp_{name}",
                 "ifn": f"ifn_{name}"}
        circuit += ["", f"* {name}",
                    f"vsp_{name} sp_{name} 0 {{vchannel}}",
                    f"vsn_{name} sn_{name} 0 {{vchannel}}",
                    f"vifp_{name} ifpdrive_{name} 0 {{vchannel+vstep}}",
                    f"vmp_{name} ifpdrive_{name} ifp_{name} 0",
                    f"vifn_{name} ifndrive_{name} 0 {{vchannel+vstep}}",
                    f"vmn_{name} ifndrive_{name} ifn_{name} 0",
                    instance(cell, nodes)]
        columns += [f"i(vmp_{name})", f"i(vmn_{name})", f"v(sp_{name})", f"v(sn_{name})", f"v(ifp_{name})",
                    f"v(ifn_{name})"]
        drawn.append(name)
    control = ["dc vphase 0 1 1", f"wrdata quad.dat {' '.join(columns)}", *drawn_lines("quad", drawn)]
    return deck("* quad: on-resistance of each switch of each LO switching quad", circuit, control)


def mim_deck(cells):
    """Capacitance of each group from its top plate into its own bottom plate and into every other group's plates.

    One AC run drives the k-th group of every array, the others' tops held at AC ground, so an array of n groups
    takes n runs. Each run's figures are copied into the last plot, which is written out. Groups are numbered in
    node and vector names because a group's name may hold the underscore that joins a name to its cell's.
    """
    circuit = []
    drawn = []
    runs = max(len(cell.params.groups) for cell in checked(cells, MimParams))
    for cell in cells:
        name, params = cell.name, cell.params
        nodes = {"vss": "0"}
        circuit += ["", f"* {name}"]
        for index, group in enumerate(params.groups, start=1):
            nodes[params.top_port(group)], nodes[params.bottom_port(group)] = f"top{index}_{name}", f"bot{index}_{name}"
            circuit += [f"vt{index}_{name} top{index}_{name} 0 dc {{{MIM_TOP_BIAS:g}*vdd}} ac {int(index == 1)}",
                        f"vb{index}_{name} bot{index}_{name} 0 0"]
        circuit.append(instance(cell, nodes))
        drawn.append(f"{name} " + " ".join(f"{group}={params.units(group)}" for group in params.groups))

    control = []
    made = []
    for run in range(1, runs + 1):
        control += ["ac lin 1 10meg 10meg", f"set run{run} = $curplot"]
        for cell in cells:
            count = len(cell.params.groups)
            if run > count:
                continue
            name = cell.name
            control.append(f"let c{run}_{name} = imag(i(vb{run}_{name}))/(2*pi*real(frequency))")
            made.append((run, f"c{run}_{name}"))
            for other in range(1, count + 1):
                if other != run:
                    control.append(f"let x{run}to{other}_{name} = "
                                   f"imag(i(vt{other}_{name})+i(vb{other}_{name}))/(2*pi*real(frequency))")
                    made.append((run, f"x{run}to{other}_{name}"))
            if run < count:
                control += [f"alter @vt{run}_{name}[acmag] = 0", f"alter @vt{run + 1}_{name}[acmag] = 1"]
    control += [f"let {vector} = {{$run{run}}}.{vector}" for run, vector in made if run != runs]
    control += [f"wrdata mimarray.dat {' '.join(vector for _, vector in made)}", *drawn_lines("mimarray", drawn)]
    return deck("* mimarray: capacitance of each group of each MiM array into its own and the other groups' plates, "
                "top plates at the transconductor gate bias", circuit[1:], control)


def write_benches(cells, folder, currents=None):
    """One deck for each kind of bench among the cells, at folder/BENCH.sp; returns {bench: path}."""
    folder = Path(folder)
    grouped = {}
    for cell in cells:
        bench = bench_of(cell)
        if bench:
            grouped.setdefault(bench, []).append(cell)
    makers = {"pair": lambda group: pair_deck(group, currents), "mirror": lambda group: mirror_deck(group, currents),
              "quad": quad_deck, "mimarray": mim_deck}
    texts = {bench: makers[bench](group) for bench, group in grouped.items()}
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for bench, text in texts.items():
        paths[bench] = folder / f"{bench}.sp"
        paths[bench].write_text(text)
    return paths
