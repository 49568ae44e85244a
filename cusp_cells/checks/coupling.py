import argparse
import sys
from pathlib import Path

LO_NETS = ("lop", "lon", "glp", "gln")
# the two RF gate nets of each pair, p side first
RF_PAIRS = {"nmos": ("gnp", "gnn"), "pmos": ("gpp", "gpn")}
# LO coupling that reaches the two gates of a pair alike is common mode and cancels; the rest moves the IF offset
# by up to 2.3 mV a femtofarad, so each LO net keeps its unbalanced part, summed over both pairs, under 0.4 fF
LIMIT_F = 0.4e-15


class CheckError(Exception):
    pass


def read_couplings(path):
    """Capacitance between every two nets of an extracted netlist, with each net's pieces (NET__...) summed."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    couplings = {}
    nets = set()
    found_cell = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            found_cell = True
            nets.update(words[2:])
            continue
        if words[0][0] in "Xx":
            nets.update(node.split("__")[0] for node in words[1:] if "=" not in node)
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CheckError(f"{path}:{number}: capacitor line without two nodes and a value: {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise CheckError(f"{path}:{number}: capacitor value {words[3]!r} is not a number") from None
        if not value >= 0:
            raise CheckError(f"{path}:{number}: capacitor value {words[3]!r} is not a capacitance")
        first, second = (node.split("__")[0] for node in words[1:3])
        nets.update((first, second))
        if first != second:
            key = tuple(sorted((first, second)))
            couplings[key] = couplings.get(key, 0.0) + value
    if not found_cell:
        raise CheckError(f"{path}: no .subckt line, so not an extracted cell")
    missing = [net for net in (*LO_NETS, *(net for pair in RF_PAIRS.values() for net in pair)) if net not in nets]
    if missing:
        raise CheckError(f"{path}: no net {', '.join(missing)}; the check needs every LO and RF gate net")
    return couplings


def between(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def unbalance(couplings, lo_net):
    """Unbalanced coupling of one LO net to the RF gates, summed over both pairs, in F."""
    return sum(abs(between(couplings, lo_net, p_side) - between(couplings, lo_net, n_side))
               for p_side, n_side in RF_PAIRS.values())


def check(path, limit=LIMIT_F):
    """Report lines, and whether every LO net keeps its unbalanced coupling to the RF gates within limit."""
    couplings = read_couplings(path)
    gates = [net for pair in RF_PAIRS.values() for net in pair]
    lines = ["| LO net | " + " | ".join(f"to {net} (fF)" for net in gates) + " | unbalanced (fF) | |",
             "|---" * (len(gates) + 3) + "|"]
    passed = True
    for lo_net in LO_NETS:
        value = unbalance(couplings, lo_net)
        verdict = "ok" if value <= limit else f"over {limit * 1e15:g} fF"
        passed = passed and value <= limit
        lines.append(f"| {lo_net} | " + " | ".join(f"{between(couplings, lo_net, net) * 1e15:.3f}" for net in gates)
                     + f" | {value * 1e15:.3f} | {verdict} |")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cusp_cells.checks.coupling",
                                     description="LO-to-RF gate coupling of the mixer's extracted netlist")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.netlist)
    except CheckError as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    print(f"{'PASS' if passed else 'FAIL'} LO-to-RF gate coupling of {args.netlist}, at most {LIMIT_F * 1e15:g} fF "
          "unbalanced for each LO net")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
