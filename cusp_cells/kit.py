import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
DEFAULT_PDK_ROOT = Path("/opt/pdk")

# gds layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

# design rules in um, from the kit's DRC deck defaults
RULES = {
    "grid": 0.005,
    "act_width": 0.15,
    "act_space": 0.21,
    "gat_width": 0.13,
    "gat_space": 0.18,
    "gat_extension": 0.18,
    "gat_to_activ": 0.07,
    "cont_size": 0.16,
    "cont_space": 0.18,
    "cont_space_array": 0.20,
    "cont_in_activ": 0.07,
    "cont_in_poly": 0.07,
    "poly_cont_to_activ": 0.14,
    "m1_width": 0.16,
    "m1_space": 0.18,
    "m1_space_wide": 0.22,
    "m1_cont_endcap": 0.05,
    "via_size": 0.19,
    "via_space": 0.22,
    "via_space_array": 0.29,
    "via_in_metal": 0.01,
    "via_endcap": 0.05,
    "mx_width": 0.20,
    "mx_space": 0.21,
    "mx_space_wide": 0.24,
    "psd_over_activ": 0.03,
    "psd_to_nactiv": 0.18,
    "nwell_over_pactiv": 0.31,
    "nwell_over_nactiv": 0.24,
    "nwell_to_nactiv": 0.31,
    "nwell_width": 0.62,
    "finger_min": 0.15,
    "finger_pcell_safe": 0.30,
    "length_min": 0.13,
    "mim_side_min": 1.14,
    "mim_side_max": 75.0,
    "mim_in_metal5": 0.60,
    "via4_to_mim": 0.81,
    "vmim_size": 0.42,
    "vmim_pitch": 1.26,
    "vmim_in_mim": 0.36,
    "topvia1_size": 0.42,
    "topvia1_space": 0.42,
    "topvia1_in_topmetal1": 0.42,
    "topvia1_in_metal5": 0.10,
    "tm1_width": 1.64,
    "tm1_space": 1.64,
    "topvia2_size": 0.90,
    "topvia2_space": 1.06,
    "topvia2_in_metal": 0.50,
    "tm2_width": 2.00,
    "tm2_space": 2.00,
    # TM2.bR, a recommended rule: 5 um of space beside a line wider than 5 um over a parallel run of more than
    # 50 um
    "tm2_wide_width": 5.00,
    "tm2_wide_space": 5.00,
    "tm2_wide_run": 50.0,
}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        if not DEFAULT_PDK_ROOT.is_dir():
            raise KitError(f"PDK_ROOT is not set and its default {DEFAULT_PDK_ROOT} is not a folder; PDK_ROOT must "
                           f"name the folder that holds {KIT_NAME}")
        return DEFAULT_PDK_ROOT
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return Path(root)


def kit_dir(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit '{kit}': cusp-cells draws only for {KIT_NAME}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' not found under PDK_ROOT={pdk_root()}")
    return path


def klayout_python_dir(kit=KIT_NAME):
    return kit_dir(kit) / "libs.tech" / "klayout" / "python"


def pcell_paths(kit=KIT_NAME):
    """The folders that the kit's PCell library loads from, each checked to be there."""
    python_dir = klayout_python_dir(kit)
    api = python_dir / "pycell4klayout-api" / "source" / "python"
    if not (python_dir / "sg13g2_pycell_lib" / "__init__.py").is_file():
        raise KitError(f"the kit's PCell library sg13g2_pycell_lib is not in {python_dir}")
    if not api.is_dir():
        raise KitError(f"the kit's PCell interface is not in {api}")
    return [api, python_dir]


_library = None


def pcell_library(kit=KIT_NAME):
    """Load the kit's SG13_dev PCell library into the klayout module once."""
    global _library
    if _library is not None:
        return _library
    for path in pcell_paths(kit):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import klayout.db as db
    import pya  # noqa: F401  the kit's PCell code imports pya by name

    # The kit writes its preprocessed PCell modules under fixed names in the temporary folder and deletes
    # them again, so parallel builds take each other's files; each process gets a folder of its own.
    shared = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="cusp-cells-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    _library = db.Library.library_by_name("SG13_dev")
    if _library is None:
        raise KitError("the SG13_dev PCell library did not register")
    return _library


def on_grid(value, grid=RULES["grid"]):
    steps = round(value / grid)
    return abs(value - steps * grid) < 1e-9


if __name__ == "__main__":
    try:
        pcell_paths()
    except KitError as error:
        sys.exit(f"{error}")
