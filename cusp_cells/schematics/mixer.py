import hdl21 as h
from hdl21.prefix import µ

from .. import design
from .primitives import diff_pair, mim_array, mirror, mos, quad

PORTS = ("vdd", "vss", "en", "rfp", "rfn", "lop", "lon", "ifp", "ifn")


def resistor(model, size):
    width, length = size
    return h.primitives.ThreeTerminalResistor(model=model, w=width * µ, l=length * µ)


def device(kind, size):
    """A MOS from a (width per finger, length, fingers) size."""
    finger_w, length, fingers = size
    return mos(kind, round(finger_w * fingers, 4), length, fingers)


def gilbert_mixer(params=design.MIXER, name="gilbert_mixer"):
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    nets = {port: getattr(module, port) for port in PORTS}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    def add(instance_name, generator, **connections):
        module.add(generator(**{pin: net(node) for pin, node in connections.items()}), name=instance_name)

    # enable inverter
    add("men_p", device("pmos", params.logic_p), d="enb", g="en", s="vdd", b="vdd")
    add("men_n", device("nmos", params.logic_n), d="enb", g="en", s="vss", b="vss")

    # constant-gm reference, its start-up and the bias mirror
    add("mref1", device("nmos", params.reference_unit), d="n1", g="n1", s="vss", b="vss")
    reference_k = (params.reference_unit[0], params.reference_unit[1], params.reference_unit[2] * params.reference_k)
    add("mref2", device("nmos", reference_k), d="pref", g="n1", s="nr", b="vss")
    add("rref", resistor("rppd", params.reference_r), p="nr", n="vss", b="vss")
    add("mirror", mirror(params.bias_mirror)(), ref="pref", out1="n1", out2="nbias", out3="m", out4="vlo", s="vdd")
    add("msu_p", device("pmos", params.startup_p), d="sg", g="enb", s="vdd", b="vdd")
    add("msu_n", device("nmos", params.startup_n), d="sg", g="n1", s="vss", b="vss")
    add("msu", device("nmos", params.startup_kick), d="pref", g="sg", s="n1", b="vss")

    # power-down pulls: no bias current
    add("mpd_sg", device("nmos", params.logic_n), d="sg", g="enb", s="vss", b="vss")
    add("mpd_ref", device("pmos", params.logic_p), d="pref", g="en", s="vdd", b="vdd")
    add("mpd_n1", device("nmos", params.logic_n), d="n1", g="enb", s="vss", b="vss")
    add("mpd_nb", device("nmos", params.logic_n), d="nbias", g="enb", s="vss", b="vss")
    add("mpd_m", device("pmos", params.logic_p), d="m", g="en", s="vdd", b="vdd")

    # The LO bias rests between long diodes in power-down, not on a rail. The LO swings the quad's gates by
    # 0.39 V around it, and the gates must stay within the kit's 1.6 V of the grounded bulk and of the drains at
    # VDD, also in the nanoseconds after en rises, before the bias resistors have moved them.
    add("mpd_lo_p", device("pmos", params.logic_p), d="lu", g="en", s="vdd", b="vdd")
    add("mlo_up", device("pmos", params.lo_rest), d="vlo", g="vlo", s="lu", b="vdd")
    add("mlo_dn1", device("nmos", params.lo_rest), d="vlo", g="vlo", s="lm_n", b="vss")
    add("mlo_dn2", device("nmos", params.lo_rest), d="lm_n", g="lm_n", s="ld", b="vss")
    add("mpd_lo_n", device("nmos", params.logic_n), d="ld", g="enb", s="vss", b="vss")

    # NMOS bias from a diode held near the transconductor's drain voltage
    add("mcn", device("nmos", params.cascode), d="nbias", g="vlo", s="xr", b="vss")
    add("mnr", device("nmos", params.n_replica), d="xr", g="nbias", s="vss", b="vss")

    # Replica of one side: the bleeding gate settles where the replica switches carry their share. They take
    # their gates from the quad's own gates, so the LO lifts the replica node as it lifts the quad node. The
    # NMOS bias keeps its cascode on the quiet LO bias, because LO on the NMOS gates raises the IM3 products.
    add("mnr2", device("nmos", params.n_replica), d="yr", g="nbias", s="vss", b="vss")
    add("mbr", device("pmos", params.p_replica), d="yr", g="m", s="vdd", b="vdd")
    add("mcr_p", device("nmos", params.switch_replica), d="m", g="glp", s="yr", b="vss")
    add("mcr_n", device("nmos", params.switch_replica), d="m", g="gln", s="yr", b="vss")

    # LO bias: a switch replica over a resistor that sets the quad's source voltage
    add("msl", device("nmos", params.lo_diode), d="vlo", g="vlo", s="xl", b="vss")
    add("rx", resistor("rppd", params.source_r), p="xl", n="xe", b="vss")
    add("men_x", device("nmos", params.logic_n), d="xe", g="en", s="vss", b="vss")

    # bias resistors to the gates
    rhigh = resistor("rhigh", params.bias_r)
    for name, source, gate in (("rbnp", "nbias", "gnp"), ("rbnn", "nbias", "gnn"), ("rbpp", "m", "gpp"),
                               ("rbpn", "m", "gpn"), ("rblp", "vlo", "glp"), ("rbln", "vlo", "gln")):
        add(name, rhigh, p=source, n=gate, b="vss")

    # coupling capacitors, top plates on the gates
    for name, plus, minus in (("cn", "rf", "gn"), ("cp", "rf", "gp"), ("cl", "lo", "gl")):
        add(name, mim_array(params.coupling, name=f"mim_coupling_{name}")(),
            tp=f"{minus}p", tn=f"{minus}n", bp=f"{plus}p", bn=f"{plus}n", vss="vss")

    # core
    add("mn1", diff_pair(params.transconductor)(), gp="gnp", gn="gnn", dp="xp", dn="xn", s="vss", b="vss")
    add("mb1", diff_pair(params.bleeder)(), gp="gpp", gn="gpn", dp="xp", dn="xn", s="vdd", b="vdd")
    add("ms", quad(params.quad)(), sp="xp", sn="xn", lop="glp", lon="gln", ifp="ifp", ifn="ifn", b="vss")
    load = resistor("rppd", params.load_r)
    add("rlp", load, p="vdd", n="ifp", b="vss")
    add("rln", load, p="vdd", n="ifn", b="vss")
    add("cf", mim_array(params.if_filter, name="mim_if_filter")(), tp="ifp", tn="ifn", bp="vdd", bn="vdd", vss="vss")
    return module
