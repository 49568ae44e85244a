"""DRC, LVS and extraction time of the size-corner cells alone, for the CI budget.

    .venv/bin/python benches/size_budget.py [--out build/size_budget]

Writes a configuration that holds only the size-corner cells of signoff/primitives.toml, with their extraction
settings, runs signoff's drc, lvs and pex groups on it, and prints each group's seconds from its report.
"""
import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

GROUPS = ("drc", "lvs", "pex")


class BudgetError(RuntimeError):
    pass


def size_config(project):
    """The size-corner part of the project's configuration, as TOML text."""
    config = tomllib.loads((project / "signoff" / "primitives.toml").read_text())
    cells = [name for name in config["library"]["cells"] if name.startswith("size_")]
    if not cells:
        raise BudgetError("signoff/primitives.toml lists no size-corner cell")
    extraction = {cell["name"]: cell["parasitics"] for cell in config.get("cell", []) if "parasitics" in cell}
    lines = [f'include = "{config["include"]}"', 'name = "size_budget"', "", "[library]",
             "cells = [" + ", ".join(f'"{name}"' for name in cells) + "]",
             f'layout = "{config["library"]["layout"]}"', f'schematic = "{config["library"]["schematic"]}"',
             f'parasitics = "{config["library"]["parasitics"]}"']
    for name in cells:
        if name in extraction:
            lines += ["", "[[cell]]", f'name = "{name}"', f'parasitics = "{extraction[name]}"']
    return "\n".join(lines) + "\n", cells


def group_seconds(report):
    """Seconds of each group, which must all have passed."""
    checks = report.get("checks", {})
    seconds = {}
    for group in GROUPS:
        check = checks.get(group)
        if check is None:
            raise BudgetError(f"the report has no {group} group")
        if check.get("status") != "pass":
            raise BudgetError(f"{group} did not pass ({check.get('status')}), so its time is not the budget's")
        seconds[group] = float(check["seconds"])
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/size_budget.py", description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/size_budget"))
    args = parser.parse_args(argv)

    project = Path.cwd()
    text, cells = size_config(project)
    args.out.mkdir(parents=True, exist_ok=True)
    config = args.out / "size_budget.toml"
    config.write_text(text)
    run = subprocess.run(["signoff", "run", str(config), "--only", ",".join(GROUPS)], capture_output=True, text=True)
    print(run.stdout, end="")
    if run.returncode != 0:
        print(run.stderr, end="", file=sys.stderr)
        raise BudgetError(f"signoff ended with exit {run.returncode}")
    report = json.loads((project / "build" / "signoff" / "size_budget" / "report.json").read_text())
    seconds = group_seconds(report)
    print(f"{len(cells)} size-corner cells: " + ", ".join(f"{group} {value:.1f} s" for group, value in seconds.items())
          + " (signoff runs the groups side by side)")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"size_budget: {error}")
