import sys

from .table import MeasureError, main, read_table

DATA = "quad.dat"
SWEEP = "v-sweep"
COLUMNS = [SWEEP, "i(vmp)", "i(vmn)", "v(sp)", "v(sn)", "v(ifp)", "v(ifn)"]

# switch: phase, current, source, drain; phase 0 drives lop and phase 1 drives lon
SWITCH_AT = {
    "ms1": (0, "i(vmp)", "v(sp)", "v(ifp)"),
    "ms2": (1, "i(vmn)", "v(sp)", "v(ifn)"),
    "ms3": (1, "i(vmp)", "v(sn)", "v(ifp)"),
    "ms4": (0, "i(vmn)", "v(sn)", "v(ifn)"),
}


def spread(resistances):
    """Largest difference among the values against their mean, in percent."""
    if len(resistances) < 2:
        raise MeasureError("fewer than two on-resistances to compare")
    mean = sum(resistances) / len(resistances)
    return (max(resistances) - min(resistances)) / mean * 100


def on_resistances(table):
    """Each switch's resistance between its source and drain ports, in ohms."""
    phases = table[SWEEP]
    if [round(phase, 9) for phase in phases] != [0.0, 1.0]:
        raise MeasureError(f"phases {phases} are not exactly 0 then 1")
    found = {}
    for switch, (phase, column, source, drain) in SWITCH_AT.items():
        current = table[column][phase]
        step = table[drain][phase] - table[source][phase]
        if current <= 0 or step <= 0:
            raise MeasureError(f"{switch} carries {current:g} A across {step:g} V, not a positive pair")
        found[switch] = step / current
    return found


def measure(folder):
    table = read_table(folder / DATA, COLUMNS)
    resistances = on_resistances(table)
    figures = {f"{switch}_ron_ohm": value for switch, value in sorted(resistances.items())}
    figures["ron_spread_pct"] = spread(list(resistances.values()))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
