import subprocess
import tomllib
from pathlib import Path

from . import simulate
from .measure import conversion, enable, powerdown, twotone

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "models" / "gilbert_mixer.va"
MODEL = ROOT / "models" / "gilbert_mixer.sp"
LIMITS = ROOT / "signoff" / "mixer.limits.toml"
BENCHES = {"conversion": conversion, "twotone": twotone, "enable": enable, "powerdown": powerdown}

# how far the model may stand from the transistor-level figures: dB apart, or a share of the figure
TOLERANCES = {"gain_db": ("dB", 1.0), "iip3_dbm": ("dB", 2.0), "idd_ma": ("share", 0.10),
              "idd_ua": ("share", 0.10), "settle_ns": ("share", 0.20)}

# the nets that the enable and power-down benches probe inside the cell, which the model only stands in for
WRAPPER = """.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
nmixer vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer_model
rxp xp vss 1meg
rxn xn vss 1meg
rglp glp lop 1meg
rgln gln lon 1meg
.model gilbert_mixer_model gilbert_mixer_va {values}
.ends
"""


class ModelError(RuntimeError):
    pass


def compile_model(source, folder):
    """The OSDI file of a Verilog-A source, compiled by OpenVAF into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{Path(source).stem}.osdi"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(Path(source).resolve()), "-o", str(target.resolve())],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not on PATH") from None
    if done.returncode or not target.is_file():
        raise ModelError(f"openvaf failed on {source}:\n{done.stdout}{done.stderr}")
    return target


def typical_corner(limits=LIMITS):
    """The specification's typical corner, at which the model is fitted and checked."""
    with open(limits, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if "tt" not in corners:
        raise ModelError(f"{limits}: no corner tt")
    return corners["tt"]


def parameter_line(values):
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


def wrapper(values):
    return WRAPPER.format(values=parameter_line(values))


def run_bench(folder, osdi, model, bench):
    """One of the project's mixer benches at tt on the model, whose subcircuit is the file model."""
    folder = Path(folder) / bench
    corner = typical_corner()
    header = simulate.header(corner["process"], corner["temp"], corner["vdd"])
    simulate.run(folder, f"{bench} on the model", header, f".include {Path(model).resolve()}",
                 simulate.body(ROOT / "benches" / f"{bench}.sp"), osdi=[osdi])
    return BENCHES[bench].measure(folder)


def reference_figures(model=MODEL):
    """The transistor-level figures that the model file was fitted to, from its second line."""
    lines = Path(model).read_text().splitlines()
    if len(lines) < 2 or not lines[1].startswith("* figures of that run at tt: "):
        raise ModelError(f"{model}: no line of the run's figures")
    figures = {}
    for word in lines[1].split(": ", 1)[1].split():
        name, equals, value = word.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"{model}: {word!r} is not NAME=NUMBER") from None
        if not equals:
            raise ModelError(f"{model}: {word!r} is not NAME=NUMBER")
    return figures


def misses(model_figures, reference, names=tuple(TOLERANCES)):
    """Each of the named figures on which the model stands too far from the reference, as a sentence."""
    found = []
    for name in names:
        kind, limit = TOLERANCES[name]
        if name not in model_figures or name not in reference:
            raise ModelError(f"no figure {name} on the {'model' if name not in model_figures else 'reference'}")
        model_value, reference_value = model_figures[name], reference[name]
        if kind == "dB":
            apart = abs(model_value - reference_value)
            if apart > limit:
                found.append(f"{name}: {model_value:.4g} against {reference_value:.4g}, {apart:.3g} dB apart, "
                             f"more than {limit:g} dB")
        else:
            if reference_value <= 0:
                raise ModelError(f"the reference {name} of {reference_value:g} is not positive")
            apart = abs(model_value / reference_value - 1)
            if apart > limit:
                found.append(f"{name}: {model_value:.4g} against {reference_value:.4g}, {apart:.1%} apart, "
                             f"more than {limit:.0%}")
    return found


def check(folder, source=SOURCE, model=MODEL, benches=tuple(BENCHES)):
    """The model's figures on the given benches at tt, and its misses against the run it was fitted to on the
    figures that those benches give."""
    osdi = compile_model(source, Path(folder) / "osdi")
    figures = {}
    for bench in benches:
        figures.update(run_bench(folder, osdi, model, bench))
    return figures, misses(figures, reference_figures(model), [name for name in TOLERANCES if name in figures])

