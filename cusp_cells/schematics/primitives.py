import hdl21 as h
from hdl21.prefix import µ

from ..params import MirrorParams, PairParams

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
