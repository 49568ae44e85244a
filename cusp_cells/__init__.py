# The generators load hdl21 and KLayout, which the measurement scripts under cusp_cells.measure need not wait for,
# so the public functions are looked up when first used.
PUBLIC = {
    "diff_pair": ("cells", "pair_cell"),
    "current_mirror": ("cells", "mirror_cell"),
    "lo_quad": ("cells", "quad_cell"),
    "mim_array": ("cells", "mim_cell"),
    "guard_ring": ("cells", "ring_cell"),
    "Cell": ("cells", "Cell"),
    "ProbeParams": ("cells", "ProbeParams"),
    "PairParams": ("params", "PairParams"),
    "MirrorParams": ("params", "MirrorParams"),
    "QuadParams": ("params", "QuadParams"),
    "MimParams": ("params", "MimParams"),
    "RingParams": ("params", "RingParams"),
    "SizeError": ("params", "SizeError"),
}

__all__ = sorted(PUBLIC)


def __getattr__(name):
    if name not in PUBLIC:
        raise AttributeError(f"module 'cusp_cells' has no attribute {name!r}")
    import importlib

    module, attribute = PUBLIC[name]
    return getattr(importlib.import_module(f"{__name__}.{module}"), attribute)
