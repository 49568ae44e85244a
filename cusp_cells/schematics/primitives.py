import hdl21 as h
from hdl21.prefix import µ

from ..params import MimParams, MirrorParams, PairParams, QuadParams

MOS_TYPES = {"nmos": h.MosType.NMOS, "pmos": h.MosType.PMOS}


def mos(device, width, length, fingers):
    # ihp-hdl21 7.0.0 selects no device unless the family is given
    return h.Mos(tp=MOS_TYPES[device], family=h.MosFamily.CORE, w=width * µ, l=length * µ, nf=fingers)


def diff_pair(params: PairParams, name=None):
    """Both sides of the pair as drawn; the shorted dummies are left out."""
    module = h.Module(name=name or f"diff_pair_{params.device}_core")
    for port in ("gp", "gn", "dp", "dn", "s", "b"):
        module.add(h.Port(name=port))
    device = mos(params.device, params.width, params.length, params.fingers_per_side)
    module.add(device(d=module.dp, g=module.gp, s=module.s, b=module.b), name="mp")
    module.add(device(d=module.dn, g=module.gn, s=module.s, b=module.b), name="mn")
    return module


def mirror(params: MirrorParams, name=None):
    """One device per group; the reference is diode-connected and the shorted dummies are left out."""
    module = h.Module(name=name or f"mirror_{params.device}_core")
    for port in params.groups + ["s"]:
        module.add(h.Port(name=port))
    gate = module.ref
    for group in params.groups:
        device = mos(params.device, params.width(group), params.length, params.fingers(group))
        module.add(device(d=getattr(module, group), g=gate, s=module.s, b=module.s), name=f"m{group}")
    return module


QUAD_SWITCHES = {
    "ms1": ("sp", "lop", "ifp"),
    "ms2": ("sp", "lon", "ifn"),
    "ms3": ("sn", "lon", "ifp"),
    "ms4": ("sn", "lop", "ifn"),
}


def quad(params: QuadParams, name=None):
    """The four switches as drawn; the shorted dummies are left out."""
    module = h.Module(name=name or "lo_quad_core")
    for port in ("sp", "sn", "lop", "lon", "ifp", "ifn", "b"):
        module.add(h.Port(name=port))
    device = mos("nmos", params.width, params.length, params.fingers_per_switch)
    for switch, (source, gate, drain) in QUAD_SWITCHES.items():
        connections = dict(d=getattr(module, drain), g=getattr(module, gate), s=getattr(module, source), b=module.b)
        module.add(device(**connections), name=switch)
    return module


def mim_array(params: MimParams, name=None):
    """One cap_cmim for every active unit, top plate first; the shorted dummies are left out."""
    module = h.Module(name=name or "mim_array_core")
    for port in params.ports:
        module.add(h.Port(name=port))

    # ihp-hdl21 7.0.0 selects no capacitor unless the model is named
    unit = h.PhysicalCapacitor(model="cap_cmim", w=params.unit_side * µ, l=params.unit_side * µ)
    for group in params.groups:
        top = getattr(module, params.top_port(group))
        bottom = getattr(module, params.bottom_port(group))
        for index in range(1, params.units(group) + 1):
            module.add(unit(p=top, n=bottom), name=f"c{group}_{index}")
    return module
