import os
import re
import subprocess
from pathlib import Path

from .kit import kit_dir


class SimulationError(RuntimeError):
    pass


def models():
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def header(process="tt", temp=27, vdd=1.2, res="typ", cap="typ"):
    """Model sections, temperature and supply of one corner, as the lines under a deck's title."""
    folder = models()
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{res}",
        f".lib {folder}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def corner_header(corner):
    """header() of a corner of a limits file, whose resistors and capacitors are typical unless it names them."""
    return header(corner["process"], corner["temp"], corner["vdd"], corner.get("res", "typ"), corner.get("cap", "typ"))


def body(path):
    """A deck's lines without its title and .end."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run(folder, title, *parts, timeout=900, osdi=()):
    """Run ngspice in folder on a deck of the given parts, one thread, and return what it printed.

    osdi names compiled Verilog-A models that ngspice loads before it reads the deck.
    """
    # ngspice runs in the folder, so the deck's path must not be relative to the caller's
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = "\n".join(f"osdi {path}" for path in sorted((models().parent / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{kit}\n")
    deck = folder / "deck.sp"
    loads = [".control", *(f"pre_osdi {Path(path).resolve()}" for path in osdi), ".endc"] if osdi else []
    deck.write_text("\n".join([f"* {title}", *loads, *parts, ".end"]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=timeout)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", output):
        raise SimulationError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not match:
        raise SimulationError(f"ngspice printed no {name}")
    return float(match[1])
