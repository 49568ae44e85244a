# The venv holds no wheel package, so setuptools cannot build an editable install there, and this backend builds
# one from the standard library. Only the editable form is built, because the library view reads the project's
# limits from signoff/ in the clone.

import base64
import hashlib
import re
import tomllib
import zipfile
from pathlib import Path

WHEEL_TAG = "py3-none-any"


class BackendError(RuntimeError):
    pass


def project(root):
    try:
        with open(Path(root) / "pyproject.toml", "rb") as handle:
            table = tomllib.load(handle).get("project")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BackendError(f"cannot read {Path(root) / 'pyproject.toml'}: {error}") from None
    if not isinstance(table, dict):
        raise BackendError("pyproject.toml has no [project] table")
    for key in ("name", "version"):
        if not isinstance(table.get(key), str) or not table[key]:
            raise BackendError(f"pyproject.toml gives no {key} in [project]")
    if not isinstance(table.get("dependencies", []), list):
        raise BackendError("dependencies in [project] of pyproject.toml must be a list")
    if not isinstance(table.get("optional-dependencies", {}), dict):
        raise BackendError("optional-dependencies in [project] of pyproject.toml must be a table")
    return table


def metadata(table):
    lines = ["Metadata-Version: 2.1", f"Name: {table['name']}", f"Version: {table['version']}"]
    if "description" in table:
        lines.append(f"Summary: {table['description']}")
    if "requires-python" in table:
        lines.append(f"Requires-Python: {table['requires-python']}")
    lines += [f"Requires-Dist: {requirement}" for requirement in table.get("dependencies", [])]
    for extra, requirements in table.get("optional-dependencies", {}).items():
        lines.append(f"Provides-Extra: {extra}")
        lines += [f'Requires-Dist: {requirement}; extra == "{extra}"' for requirement in requirements]
    return "\n".join(lines) + "\n"


def distribution(table):
    name = re.sub(r"[-_.]+", "_", table["name"]).lower()
    return name, f"{name}-{table['version']}"


def record_line(path, content):
    digest = base64.urlsafe_b64encode(hashlib.sha256(content).digest()).rstrip(b"=").decode()
    return f"{path},sha256={digest},{len(content)}"


def build_editable(wheel_directory, config_settings=None, metadata_directory=None):
    root = Path.cwd().resolve()
    table = project(root)
    name, stem = distribution(table)
    info = f"{stem}.dist-info"

    files = {
        f"{name}.pth": f"{root}\n",
        f"{info}/METADATA": metadata(table),
        f"{info}/WHEEL": f"Wheel-Version: 1.0\nGenerator: backend/editable.py\nRoot-Is-Purelib: true\n"
                         f"Tag: {WHEEL_TAG}\n",
    }
    contents = {path: text.encode() for path, text in files.items()}
    record = [record_line(path, content) for path, content in contents.items()] + [f"{info}/RECORD,,"]
    contents[f"{info}/RECORD"] = ("\n".join(record) + "\n").encode()

    wheel = f"{stem}-{WHEEL_TAG}.whl"
    with zipfile.ZipFile(Path(wheel_directory) / wheel, "w", zipfile.ZIP_DEFLATED) as archive:
        for path, content in contents.items():
            archive.writestr(path, content)
    return wheel


def get_requires_for_build_editable(config_settings=None):
    return []


def build_wheel(wheel_directory, config_settings=None, metadata_directory=None):
    raise BackendError("cusp-cells installs only in editable form (pip install -e .), because it reads signoff/ "
                       "from its clone")


def build_sdist(sdist_directory, config_settings=None):
    raise BackendError("cusp-cells is installed from its clone (pip install -e .) and has no source distribution")
