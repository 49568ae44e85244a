import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def body(path):
    """A deck's lines without its title and .end."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def run(folder, *parts, corner="tt", cap="typ", temp=27, vdd=1.2):
    """Run ngspice in folder on the kit's models, the given netlists and deck bodies; return its output."""
    folder = Path(folder)
    osdi = "\n".join(f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    header = [f"* test deck at {corner}", f".lib {KIT}/models/cornerMOSlv.lib mos_{corner}",
              f".lib {KIT}/models/cornerCAP.lib cap_{cap}", f".temp {temp}", f".param vdd={vdd}"]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(header + [body(part) for part in parts] + [".end"]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)", output):
        raise RuntimeError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def printed(output, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    return float(match[1])
