from cusp_cells import simulate
from cusp_cells.simulate import printed  # noqa: F401  used by the tests


def run(folder, *parts, corner="tt", temp=27, vdd=1.2):
    """Run ngspice in folder on the kit's models at one corner, with the given netlists and deck bodies."""
    return simulate.run(folder, f"test deck at {corner}", simulate.header(corner, temp, vdd),
                        *(simulate.body(part) for part in parts))
