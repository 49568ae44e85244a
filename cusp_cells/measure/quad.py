import sys

from .table import MeasureError, main, merge, read_drawn, read_table

DATA = "quad.dat"
DRAWN = "quad.drawn"
SWEEP = "v-sweep"

# switch: phase, current, source, drain; phase 0 drives lop and phase 1 drives lon
SWITCH_AT = {
    "ms1": (0, "i(vmp_{})", "v(sp_{})", "v(ifp_{})"),
    "ms2": (1, "i(vmn_{})", "v(sp_{})", "v(ifn_{})"),
    "ms3": (1, "i(vmp_{})", "v(sn_{})", "v(ifp_{})"),
    "ms4": (0, "i(vmn_{})", "v(sn_{})", "v(ifn_{})"),
}


def spread(resistances):
    """Largest difference among the values against their mean, in percent."""
    if len(resistances) < 2:
        raise MeasureError("fewer than two on-resistances to compare")
    mean = sum(resistances) / len(resistances)
    return (max(resistances) - min(resistances)) / mean * 100


def columns(cell):
    return [f"i(vmp_{cell})", f"i(vmn_{cell})", f"v(sp_{cell})", f"v(sn_{cell})", f"v(ifp_{cell})", f"v(ifn_{cell})"]


def on_resistances(table, cell):
    """Each switch's resistance between its source and drain ports, in ohms."""
    phases = table[SWEEP]
    if [round(phase, 9) for phase in phases] != [0.0, 1.0]:
        raise MeasureError(f"phases {phases} are not exactly 0 then 1")
    found = {}
    for switch, (phase, column, source, drain) in SWITCH_AT.items():
        current = table[column.format(cell)][phase]
        step = table[drain.format(cell)][phase] - table[source.format(cell)][phase]
        if current <= 0 or step <= 0:
            raise MeasureError(f"{cell} {switch} carries {current:g} A across {step:g} V, not a positive pair")
        found[switch] = step / current
    return found


def measure(folder):
    cells = read_drawn(folder / DRAWN)
    for cell, fields in cells.items():
        if fields:
            raise MeasureError(f"{cell}: unexpected drawn fields {' '.join(fields)}")
    table = read_table(folder / DATA, [SWEEP] + [name for cell in cells for name in columns(cell)], exact=True)
    figures = {}
    spreads = []
    for cell in cells:
        resistances = on_resistances(table, cell)
        merge(figures, {f"{cell}_{switch}_ron_ohm": value for switch, value in sorted(resistances.items())})
        merge(figures, {f"{cell}_ron_spread_pct": spread(list(resistances.values()))})
        spreads.append(figures[f"{cell}_ron_spread_pct"])
    figures["ron_spread_pct"] = max(spreads)
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
