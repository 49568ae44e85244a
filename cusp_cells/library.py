import dataclasses
import json
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .benches import BenchError, bench_of, write_benches
from .cells import ProbeParams, mim_cell, mirror_cell, output_folder, pair_cell, quad_cell, ring_cell
from .params import MimParams, MirrorParams, PairParams, QuadParams, RingParams, SizeError

# the project's primitive limits, whose corners and balance rows a library takes
PROJECT_LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "primitives.limits.toml"

NAME = re.compile(r"[a-z][a-z0-9_]*")

# primitive: parameter set, cell function, whether it takes a ring, and the key of its bench current
PRIMITIVES = {
    "diff_pair": (PairParams, pair_cell, True, "tail_current"),
    "current_mirror": (MirrorParams, mirror_cell, True, "reference_current"),
    "lo_quad": (QuadParams, quad_cell, True, None),
    "mim_array": (MimParams, mim_cell, False, None),
    "guard_ring": (ProbeParams, ring_cell, True, None),
}

# what each generated row judges
ABOUT = {
    "pair": "systematic input offset of the pair as drawn, no mismatch",
    "mirror": "output current of largest error against its drawn ratio, outputs held at the reference voltage",
    "quad": "largest on-resistance difference among the four switches, against their mean",
    "mimarray": "capacitance ratio of largest error among the groups against their drawn ratio",
}

# rings and MiM arrays are extracted without resistance, as in the project's own run
CAPACITANCE_ONLY = (ProbeParams, MimParams)

# every primitive but the MiM array holds MOS devices in its guard ring
UNRINGED = (MimParams,)


class LibraryError(ValueError):
    pass


@dataclass
class Library:
    name: str
    source: Path
    cells: list = field(default_factory=list)
    currents: dict = field(default_factory=dict)


def read_library(path):
    """The cells that a TOML file describes, each a [[cell]] table with its primitive and its parameters."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise LibraryError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise LibraryError(f"{path}: is a folder, not a file") from None
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None

    unknown = sorted(set(data) - {"name", "cell"})
    if unknown:
        raise LibraryError(f"{path}: unknown key {', '.join(unknown)}; a library file holds name and [[cell]] tables")
    name = data.get("name", path.stem)
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise LibraryError(f"{path}: library name {name!r} is not lower-case letters, digits and _, starting with a "
                           "letter")
    tables = data.get("cell")
    if not isinstance(tables, list) or not tables:
        raise LibraryError(f"{path}: no [[cell]] table")

    library = Library(name, path)
    for index, table in enumerate(tables, start=1):
        where = f"{path}: cell {index}" + (f" ({table['name']})" if isinstance(table.get("name"), str) else "")
        try:
            cell, current = library_cell(table)
        except (SizeError, LibraryError, TypeError) as error:
            raise LibraryError(f"{where}: {error}") from None
        if any(other.name == cell.name for other in library.cells):
            raise LibraryError(f"{where}: {cell.name} is described twice")
        library.cells.append(cell)
        if current is not None:
            library.currents[cell.name] = current
    return library


def library_cell(table):
    """One cell from its table, and its bench current if one is given."""
    table = dict(table)
    primitive = table.pop("primitive", None)
    if primitive not in PRIMITIVES:
        raise LibraryError(f"primitive {primitive!r} is not one of {', '.join(PRIMITIVES)}")
    params_type, make, takes_ring, current_key = PRIMITIVES[primitive]

    name = table.pop("name", None)
    if name is not None and (not isinstance(name, str) or not NAME.fullmatch(name)):
        raise LibraryError(f"cell name {name!r} is not lower-case letters, digits and _, starting with a letter")
    ring = table.pop("ring", None) if takes_ring else None
    current = table.pop(current_key, None) if current_key else None

    fields = [item.name for item in dataclasses.fields(params_type)]
    unknown = sorted(set(table) - set(fields))
    if unknown:
        allowed = fields + (["ring"] if takes_ring else []) + ([current_key] if current_key else [])
        raise LibraryError(f"unknown key {', '.join(unknown)} for a {primitive}; its keys are name, "
                           f"{', '.join(allowed)}")
    if "ratios" in table and isinstance(table["ratios"], list):
        table["ratios"] = tuple(table["ratios"])
    params = params_type(**table)

    if current is not None and (isinstance(current, bool) or not isinstance(current, (int, float))
                                or not 0 < current < float("inf")):
        raise LibraryError(f"{current_key} {current!r} is not a positive number of amperes")
    if not takes_ring:
        return make(params, name), current
    return make(params, name, ring_params(ring, params)), current


def ring_params(table, params):
    """The ring that a cell's table asks for; its kind follows the device unless given."""
    if table is None:
        return None
    if not isinstance(table, dict):
        raise LibraryError(f"ring must be a table such as {{width = 2.0}}, not {table!r}")
    unknown = sorted(set(table) - {"kind", "width", "contact_rows"})
    if unknown:
        raise LibraryError(f"unknown ring key {', '.join(unknown)}; a ring has kind, width and contact_rows")
    device = getattr(params, "device", "nmos")
    return RingParams(**{"kind": "p" if device == "nmos" else "n", **table})


# generated sign-off configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise LibraryError(f"cannot write {value!r} to TOML")


def toml_table(header, entries):
    return [f"[{header}]" if not header.startswith("[") else header] + [
        f"{key} = {toml_value(value)}" for key, value in entries.items()]


def project_limits(path=PROJECT_LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise LibraryError(f"cannot read the project's primitive limits: {error}") from None


def spec_rows(cells, limits):
    """A balance row for each cell, at the limit of the project's row for its kind of bench."""
    rows = []
    for cell in cells:
        bench = bench_of(cell)
        for row in limits.get("spec", []):
            kind, _, figure = row["figure"].partition(".")
            if kind != bench:
                continue
            suffix = row["name"].split("_", 1)[1] if "_" in row["name"] else row["name"]
            entries = {"name": f"{cell.name}_{suffix}", "figure": f"{bench}.{cell.name}_{figure}"}
            entries.update({key: row[key] for key in ("min", "max", "unit") if key in row})
            entries["about"] = f"{ABOUT[bench]}, at the limit of the project's row {row['name']}"
            rows.append(entries)
    return rows


def limits_text(library, limits):
    rows = spec_rows(library.cells, limits)
    if not rows:
        raise LibraryError(f"{library.source}: no cell has a balance bench (a diff_pair, current_mirror, lo_quad or "
                           "mim_array), and a sign-off configuration needs at least one [[spec]] row")
    lines = [f"# generated by python -m cusp_cells.build library {library.source}; the corners and limits are the "
             "project's primitive limits", f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}"]
    for corner in limits.get("corner", []):
        lines += [""] + toml_table("[[corner]]", corner)
    for row in rows:
        lines += [""] + toml_table("[[spec]]", row)
    return "\n".join(lines) + "\n"


def relative(path):
    """A path as signoff reads it, relative to the folder that it runs in where it can be."""
    path = Path(os.path.abspath(path))
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


def interpreter():
    python = sys.executable
    return relative(python) if Path(python).is_absolute() else python


def ring_fault(library, folder, python):
    """The fault that removes the first MOS cell's ring, with the guard-ring check of every MOS layout as its command.

    None when no cell holds MOS devices.
    """
    layouts = [relative(folder / "gds" / f"{cell.name}.gds") for cell in library.cells
               if not isinstance(cell.params, UNRINGED)]
    if not layouts:
        return None

    # signoff plants a fault in a copy of the folder that it runs from, so a layout outside it would lose its ring
    # for good
    if any(Path(path).is_absolute() for path in layouts):
        raise LibraryError(f"the output folder {folder} is not inside {Path.cwd()}, the folder that signoff runs "
                           "from and copies to plant the guard-ring fault, so the fault would remove a ring from the "
                           "built layout itself; give an --out inside it")
    return {
        "name": "guard_ring_missing",
        "build": shlex.join([python, "-m", "cusp_cells.faults", layouts[0]]),
        "command": shlex.join([python, "-m", "cusp_cells.checks.guard_ring", *layouts]),
        "says": "guard ring missing",
    }


def config_text(library, folder, limits_path, benches, fault):
    python = interpreter()
    lines = [f"# generated by python -m cusp_cells.build library {library.source}; run signoff from "
             f"{Path.cwd()}", f"include = {toml_value(relative(limits_path))}", f"name = {toml_value(library.name)}",
             ""]
    lines += toml_table("library", {
        "cells": [cell.name for cell in library.cells],
        "layout": f"{relative(folder / 'gds')}/{{cell}}.gds",
        "schematic": f"{relative(folder / 'spice')}/{{cell}}.spice",
        "parasitics": "rc",
    })
    for cell in library.cells:
        if isinstance(cell.params, CAPACITANCE_ONLY):
            lines += [""] + toml_table("[[cell]]", {"name": cell.name, "parasitics": "c"})
    for bench, path in benches.items():
        lines += [""] + toml_table("[[bench]]", {"name": bench, "deck": relative(path),
                                                 "post": f"{python} -m cusp_cells.measure.{bench}"})
    if fault:
        lines += ["", "# the guard-ring check of every MOS layout, which must pass before the fault is planted"]
        lines += toml_table("[[fault]]", fault)
    return "\n".join(lines) + "\n"


def write_library(library, folder, limits_path=PROJECT_LIMITS, log=print):
    """Every view of the library's cells, their benches, and a sign-off configuration with its own limits.

    The configuration is written last, and an old one is removed first, so that a failed build leaves none that
    would judge views of other sources.
    """
    folder = Path(folder)
    config = folder / f"{library.name}.toml"
    limits_file = folder / f"{library.name}.limits.toml"

    # outputs checked before the old ones are removed
    for part in (folder, folder / "spice", folder / "gds", folder / "benches"):
        output_folder(part)
    for output in (config, limits_file):
        for source in (library.source, Path(limits_path)):
            if output.exists() and source.exists() and output.samefile(source):
                raise LibraryError(f"writing {output} would overwrite the input {source}; give another output folder")

    for stale in (config, limits_file):
        stale.unlink(missing_ok=True)

    limits = limits_text(library, project_limits(limits_path))
    fault = ring_fault(library, folder, interpreter())
    for cell in library.cells:
        log(cell.write_spice(folder / "spice" / f"{cell.name}.spice"))
        log(cell.write_gds(folder / "gds" / f"{cell.name}.gds"))
    try:
        benches = write_benches(library.cells, folder / "benches", library.currents)
    except BenchError as error:
        raise LibraryError(str(error)) from None
    for path in benches.values():
        log(path)

    folder.mkdir(parents=True, exist_ok=True)
    limits_file.write_text(limits)
    config.write_text(config_text(library, folder, limits_file, benches, fault))
    log(limits_file)
    log(config)
    return config
