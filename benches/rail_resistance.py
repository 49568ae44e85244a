"""Supply resistance between every device and its pin, from the wiring resistors of an extracted netlist.

    .venv/bin/python benches/rail_resistance.py build/extracted/gilbert_mixer.spice
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SUPPLIES = ("vdd", "vss")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh")


class RailError(ValueError):
    pass


@dataclass
class Terminal:
    device: str
    model: str
    size: str
    node: str
    group: tuple


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_netlist(path):
    """Ports, wiring resistors and the supply terminals of the devices, from one flat subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path} not found")
    ports = None
    resistors = []
    terminals = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head[0] == "r":
            if len(words) < 4:
                raise RailError(f"{path}: resistor line cannot be read: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise RailError(f"{path}: resistor value cannot be read: {line}")
            if value <= 0:
                raise RailError(f"{path}: resistor of {value} ohm: {line}")
            resistors.append((words[1], words[2], value))
        elif head[0] == "x":
            model = next((word for word in words if word in MOS + RESISTORS), None)
            if model is None:
                continue
            size = " ".join(word for word in words if word.startswith(("w=", "l=")))
            nodes = words[1:words.index(model)]

            # The extraction gives every finger a device of its own; fingers with the same gate and the same pair
            # of channel nets are one schematic device, which the group names.
            if model in MOS:
                channel = nodes[:1] + nodes[2:3]
                group = (model, size, base(nodes[1]), tuple(sorted(base(node) for node in channel)))
            else:
                channel = nodes[:2]
                group = (model, size, words[0])
            for node in channel:
                terminals.append(Terminal(words[0], model, size, node, group))
    if ports is None:
        raise RailError(f"{path}: no .subckt line")
    if not resistors:
        raise RailError(f"{path}: no wiring resistor; the netlist was not extracted with resistance")
    return ports, resistors, terminals


def base(node):
    """The net of an extracted node: vss__label6xt26 is on vss."""
    return node.split("__")[0]


def on_net(node, net):
    return node == net or node.startswith(f"{net}__")


def conductance_matrix(resistors, net, nodes):
    """The nodal conductance matrix of net's wiring with its pin node grounded, and the index of each node."""
    members = {net} | set(nodes)
    for first, second, _ in resistors:
        if on_net(first, net) and on_net(second, net):
            members |= {first, second}
    index = {node: number for number, node in enumerate(sorted(members - {net}))}
    matrix = np.zeros((len(index), len(index)))
    for first, second, value in resistors:
        if not (on_net(first, net) and on_net(second, net)):
            continue
        for node, other in ((first, second), (second, first)):
            if node == net:
                continue
            matrix[index[node], index[node]] += 1 / value
            if other != net:
                matrix[index[node], index[other]] -= 1 / value
    return matrix, index


def drop_per_ampere(resistors, net, nodes):
    """Largest voltage at nodes, with 1 A shared equally among them and returned at the pin, in ohm."""
    matrix, index = conductance_matrix(resistors, net, nodes)
    current = np.zeros(len(index))
    for node in nodes:
        if node != net:
            current[index[node]] += 1.0 / len(nodes)
    if not current.any():
        return 0.0
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        raise RailError(f"a terminal among {', '.join(sorted(set(nodes)))} is not joined to the {net} pin "
                        "through wiring resistors")
    values = [voltage[index[node]] if node != net else 0.0 for node in nodes]
    if not np.all(np.isfinite(values)):
        raise RailError(f"a terminal among {', '.join(sorted(set(nodes)))} is not joined to the {net} pin")
    return float(max(values))


def rail_table(path, nets=SUPPLIES):
    """The drop per ampere of each schematic device's supply current, for each supply net."""
    ports, resistors, terminals = read_netlist(path)
    rows = []
    for net in nets:
        if net not in ports:
            raise RailError(f"{path}: {net} is not a port of the subcircuit")
        groups = {}
        for terminal in terminals:
            if on_net(terminal.node, net):
                groups.setdefault(terminal.group, []).append(terminal)
        if not groups:
            raise RailError(f"{path}: no device terminal on {net}")
        for group, members in groups.items():
            value = drop_per_ampere(resistors, net, [member.node for member in members])
            rows.append((net, group, members, value))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/rail_resistance.py")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=0.5, help="ohm, printed against every row")
    args = parser.parse_args(argv)
    try:
        rows = rail_table(args.netlist)
    except RailError as error:
        print(f"rail_resistance: {error}", file=sys.stderr)
        return 1
    print("| supply | model | size | gate, channel nets | fingers | ohm | within limit |")
    print("|---|---|---|---|---|---|---|")
    for net, group, members, value in sorted(rows, key=lambda row: -row[3]):
        nets = ", ".join([group[2]] + list(group[3])) if group[0] in MOS else group[2]
        fingers = len({member.device for member in members})
        print(f"| {net} | {group[0]} | {group[1]} | {nets} | {fingers} | {value:.3f} | "
              f"{'yes' if value <= args.limit else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
