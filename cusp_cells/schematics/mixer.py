from dataclasses import dataclass

import hdl21 as h
from hdl21.prefix import µ

from .. import design
from ..params import SizeError
from .primitives import diff_pair, mim_array, mirror, mos, quad

PORTS = ("vdd", "vss", "en", "rfp", "rfn", "lop", "lon", "ifp", "ifn")
BIAS_PORTS = ("vdd", "vss", "en", "nbias", "m", "vlo", "yr", "xr")


def resistor(model, size):
    width, length = size
    return h.primitives.ThreeTerminalResistor(model=model, w=width * µ, l=length * µ)


def device(kind, size):
    """A MOS from a (width per finger, length, fingers) size."""
    finger_w, length, fingers = size
    return mos(kind, round(finger_w * fingers, 4), length, fingers)


@dataclass(frozen=True)
class Device:
    """One instance: a MOS (finger width, length, fingers), a resistor or a cmim (width, length), or the bias
    mirror."""

    name: str
    kind: str
    size: object
    connections: dict


def bias_devices(params=design.MIXER):
    """The bias-and-enable block, in netlist order."""
    logic_p = params.logic_p
    logic_n = params.logic_n
    reference_k = (params.reference_unit[0], params.reference_unit[1], params.reference_unit[2] * params.reference_k)
    return (
        # enable inverter
        Device("men_p", "pmos", logic_p, dict(d="enb", g="en", s="vdd", b="vdd")),
        Device("men_n", "nmos", logic_n, dict(d="enb", g="en", s="vss", b="vss")),

        # constant-gm reference, its start-up and the bias mirror
        Device("mref1", "nmos", params.reference_unit, dict(d="n1", g="n1", s="vss", b="vss")),
        Device("mref2", "nmos", reference_k, dict(d="pref", g="n1", s="nr", b="vss")),
        Device("rref", "rppd", params.reference_r, dict(p="nr", n="vss", b="vss")),
        Device("mirror", "mirror", params.bias_mirror,
               dict(ref="pref", out1="n1", out2="nbias", out3="m", out4="vlo", s="vdd",
                    **{f"out{index}": net for index, net in enumerate(params.mirror_extra, start=5)})),
        Device("msu_p", "pmos", params.startup_p, dict(d="sg", g="enb", s="vdd", b="vdd")),
        Device("msu_n", "nmos", params.startup_n, dict(d="sg", g="n1", s="vss", b="vss")),
        Device("msu", "nmos", params.startup_kick, dict(d="pref", g="sg", s="n1", b="vss")),
    ) + ((
        # When en rises, the fall of enb takes the mirror's gate down from VDD towards its operating level at once,
        # where the reference's own current would first slew it through the mirror's dead zone.
        Device("ckick", "cmim", (params.kick_side, params.kick_side), dict(p="pref", n="enb")),
    ) if params.kick_side else ()) + (

        # power-down pulls: no bias current
        Device("mpd_sg", "nmos", logic_n, dict(d="sg", g="enb", s="vss", b="vss")),
        Device("mpd_ref", "pmos", logic_p, dict(d="pref", g="en", s="vdd", b="vdd")),
        Device("mpd_n1", "nmos", logic_n, dict(d="n1", g="enb", s="vss", b="vss")),
        Device("mpd_nb", "nmos", logic_n, dict(d="nbias", g="enb", s="vss", b="vss")),
        Device("mpd_m", "pmos", logic_p, dict(d="m", g="en", s="vdd", b="vdd")),

        # The LO bias rests between long diodes in power-down, not on a rail. The LO swings the quad's gates by
        # 0.39 V around it, and the gates must stay within the kit's 1.6 V of the grounded bulk and of the drains at
        # VDD, also in the nanoseconds after en rises, before the bias resistors have moved them.
        Device("mpd_lo_p", "pmos", logic_p, dict(d="lu", g="en", s="vdd", b="vdd")),
        Device("mlo_up", "pmos", params.lo_rest, dict(d="vlo", g="vlo", s="lu", b="vdd")),
        Device("mlo_dn1", "nmos", params.lo_rest, dict(d="vlo", g="vlo", s="lm_n", b="vss")),
        Device("mlo_dn2", "nmos", params.lo_rest, dict(d="lm_n", g="lm_n", s="ld", b="vss")),
        Device("mpd_lo_n", "nmos", logic_n, dict(d="ld", g="enb", s="vss", b="vss")),

        # NMOS bias from a diode held near the transconductor's drain voltage; the diode mnr itself sits with mn1
        Device("mcn", "nmos", params.cascode, dict(d="nbias", g="vlo", s="xr", b="vss")),

        # LO bias: a switch replica over a resistor that sets the quad's source voltage
        Device("msl", "nmos", params.lo_diode, dict(d="vlo", g="vlo", s="xl", b="vss")),
        Device("rx", "rppd", params.source_r, dict(p="xl", n="xe", b="vss")),
        Device("men_x", "nmos", logic_n, dict(d="xe", g="en", s="vss", b="vss")),
    )


def supply_replicas(params=design.MIXER):
    """The NMOS bias diode and the replica of one side. They sit on mn1's source track and mb1's supply strap, so
    that a drop on either moves the replica with the device it copies.

    Replica of one side: the bleeding gate settles where the replica switches carry their share. The NMOS bias
    keeps its cascode on the quiet LO bias, because LO on the NMOS gates raises the IM3 products.
    """
    copies = params.replica_copies
    return (
        Device("mnr", "nmos", params.n_replica, dict(d="xr", g="nbias", s="vss", b="vss")),
        Device("mnr2", "nmos", scaled(params.n_replica, copies), dict(d="yr", g="nbias", s="vss", b="vss")),
        Device("mbr", "pmos", scaled(params.p_replica, copies), dict(d="yr", g="m", s="vdd", b="vdd")),
    )


def switch_replicas(params=design.MIXER):
    """Replica switches of the bleeding replica. They take their gates from the quad's own gates, so the LO
    lifts the replica node as it lifts the quad node."""
    size = scaled(params.switch_replica, params.replica_copies)
    return (
        Device("mcr_p", "nmos", size, dict(d="m", g="glp", s="yr", b="vss")),
        Device("mcr_n", "nmos", size, dict(d="m", g="gln", s="yr", b="vss")),
    )


def scaled(size, count):
    """A MOS size with count times the fingers."""
    width, length, fingers = size
    return (width, length, fingers * count)


def preset_devices(params):
    """Two windows after en rises: the boost (bs high) until dm has charged, and the preset (pr high) until dl has.
    dm lies between the two delay resistors, so it crosses the logic threshold first."""
    boost = params.boost
    logic_p = params.logic_p
    logic_n = params.logic_n
    rows = [
        # delay
        Device("mdl_p", "pmos", logic_p, dict(d="dr", g="enb", s="vdd", b="vdd")),
        Device("rdl_a", "rhigh", boost.boost_r, dict(p="dr", n="dm", b="vss")),
        Device("rdl_b", "rhigh", boost.preset_r, dict(p="dm", n="dl", b="vss")),
        Device("mdl_n", "nmos", logic_n, dict(d="dl", g="enb", s="vss", b="vss")),
        Device("cdl", "nmos", boost.delay_c, dict(d="vss", g="dl", s="vss", b="vss")),
    ]

    # each window: not (en and not tap), and its inverse
    for tap, low, high, node in (("dm", "bsb", "bs", "bn"), ("dl", "prb", "pr", "pn")):
        rows += [
            Device(f"m{tap}i_p", "pmos", logic_p, dict(d=f"{tap}b", g=tap, s="vdd", b="vdd")),
            Device(f"m{tap}i_n", "nmos", logic_n, dict(d=f"{tap}b", g=tap, s="vss", b="vss")),
            Device(f"m{low}_pa", "pmos", logic_p, dict(d=low, g="en", s="vdd", b="vdd")),
            Device(f"m{low}_pb", "pmos", logic_p, dict(d=low, g=f"{tap}b", s="vdd", b="vdd")),
            Device(f"m{low}_na", "nmos", logic_n, dict(d=low, g="en", s=node, b="vss")),
            Device(f"m{low}_nb", "nmos", logic_n, dict(d=node, g=f"{tap}b", s="vss", b="vss")),
            Device(f"m{high}_p", "pmos", logic_p, dict(d=high, g=low, s="vdd", b="vdd")),
            Device(f"m{high}_n", "nmos", logic_n, dict(d=high, g=low, s="vss", b="vss")),
        ]

    # boost: current from vdd into the reference's diode, which raises every bias current for the window
    rows += [
        Device("mbk", "pmos", boost.kick, dict(d="kb", g="bsb", s="vdd", b="vdd")),
        Device("rbk", "rhigh", boost.kick_r, dict(p="kb", n="n1", b="vss")),
    ]

    # nbias pulled up from vss onto copies of the NMOS bias diode mnr
    rows += [
        Device("mbn_s", "pmos", boost.pull, dict(d="bp", g="bsb", s="vdd", b="vdd")),
        Device("rbn", "rhigh", boost.pull_n_r, dict(p="bp", n="nbias", b="vss")),
        Device("mbd", "nmos", scaled(params.n_replica, boost.clamp_copies), dict(d="nbias", g="nbias", s="bd", b="vss")),
        Device("mbd_s", "nmos", boost.pull, dict(d="bd", g="bs", s="vss", b="vss")),
    ]

    # m pulled down from vdd onto copies of the bleeding replica mbr, which hold it near its final level
    rows += [
        Device("mbm", "nmos", boost.pull, dict(d="bm", g="bs", s="vss", b="vss")),
        Device("rbm", "rhigh", boost.pull_r, dict(p="m", n="bm", b="vss")),
        Device("mbc", "pmos", scaled(params.p_replica, boost.clamp_copies), dict(d="m", g="m", s="bc", b="vdd")),
        Device("mbc_s", "pmos", boost.pull, dict(d="bc", g="bsb", s="vdd", b="vdd")),
    ]
    return tuple(rows)


def loop_devices(params):
    """The IF common-mode loop. Its correction current adds to the mirror's share of the replica switches'
    current at m, so a low IF common mode (too much switch current) lowers it."""
    loop = params.loop
    copies = loop.preset_copies
    width, length, fingers = loop.correction
    return (
        # Cascode bias: two diodes on one unit, so that a cascode on ncas holds its sink at the reference diode's
        # drain voltage. Without a cascode the target's sink drew 1.08 to 1.37 units for one across the corners,
        # because its drain sat 0.2 V to 0.6 V above n1.
        Device("mnb_b", "nmos", params.reference_unit, dict(d="nct", g="nct", s="vss", b="vss")),
        Device("mnb_t", "nmos", loop.cascode, dict(d="ncas", g="ncas", s="nct", b="vss")),

        # sense and a target that follows vdd and the loads' corner
        Device("rsp", "rhigh", loop.sense_r, dict(p="ifp", n="cms", b="vss")),
        Device("rsn", "rhigh", loop.sense_r, dict(p="ifn", n="cms", b="vss")),
        Device("rcm", "rppd", loop.reference_r, dict(p="vdd", n="cmr", b="vss")),
        Device("mcm_c", "nmos", scaled(loop.cascode, 2), dict(d="cmr", g="ncas", s="cmk", b="vss")),
        Device("mcm", "nmos", loop.reference_sink, dict(d="cmk", g="n1", s="vss", b="vss")),

        # amplifier, its tail off while the preset holds its output
        Device("mia", "nmos", loop.pair, dict(d="oa", g="cmr", s="ct", b="vss")),
        Device("mib", "nmos", loop.pair, dict(d="cmo", g="cms", s="ct", b="vss")),
        Device("mla", "pmos", loop.load, dict(d="oa", g="oa", s="vdd", b="vdd")),
        Device("mlb", "pmos", loop.load, dict(d="cmo", g="oa", s="vdd", b="vdd")),
        Device("mts", "nmos", loop.switch, dict(d="ct", g="prb", s="tl", b="vss")),
        Device("mtl", "nmos", loop.tail, dict(d="tl", g="n1", s="vss", b="vss")),
        Device("rcz", "rhigh", loop.zero_r, dict(p="cmo", n="cz", b="vss")),
        Device("mcomp", "pmos", loop.compensation, dict(d="vdd", g="cz", s="vdd", b="vdd")),
        Device("mpd_cmo", "pmos", params.logic_p, dict(d="cmo", g="en", s="vdd", b="vdd")),

        # correction into m
        Device("rcc", "rhigh", loop.correction_r, dict(p="vdd", n="cs", b="vss")),
        Device("mcc", "pmos", loop.correction, dict(d="m", g="cmo", s="cs", b="vdd")),

        # preset: copies of the correction at its nominal current, switched onto the amplifier output
        Device("mpv", "pmos", (width, length, fingers * copies), dict(d="pv", g="pv", s="ps", b="vdd")),
        *(Device(f"rpv{index}", "rhigh", loop.correction_r, dict(p="vdd", n="ps", b="vss"))
          for index in range(copies)),
        Device("mpq", "nmos", loop.switch, dict(d="pv", g="pr", s="pq", b="vss")),
        Device("mps_c", "nmos", scaled(loop.cascode, copies), dict(d="pq", g="ncas", s="pk", b="vss")),
        Device("mps", "nmos", loop.preset_sink, dict(d="pk", g="n1", s="vss", b="vss")),
        Device("mpp_n", "nmos", loop.switch, dict(d="cmo", g="pr", s="pv", b="vss")),
        Device("mpp_p", "pmos", loop.switch, dict(d="cmo", g="prb", s="pv", b="vdd")),
    ) + ((
        # The preset replica's gates hold about 2 pF, which its own sink would take about 20 ns to pull down from
        # vdd, so the boost overdrives it and the diode brings it back up once the boost ends.
        Device("rpb", "rhigh", params.boost.preset_pull_r, dict(p="pv", n="pb", b="vss")),
        Device("mpb", "nmos", params.boost.pull, dict(d="pb", g="bs", s="vss", b="vss")),
    ) if params.boost else ())


def generator(row: Device, owner):
    """The instance generator of a row; a subcircuit takes its owner's name."""
    if row.kind in ("rppd", "rhigh"):
        return resistor(row.kind, row.size)
    if row.kind == "cmim":
        width, length = row.size
        # ihp-hdl21 7.0.0 selects no capacitor unless the model is named
        return h.PhysicalCapacitor(model="cap_cmim", w=width * µ, l=length * µ)
    if row.kind == "mirror":
        return mirror(row.size, name=f"{owner}_{row.name}")()
    return device(row.kind, row.size)


def netlister(module, ports):
    """An add(instance, generator, **pins) for module, which creates each net at its first use."""
    nets = {port: getattr(module, port) for port in ports}

    def net(name):
        if name not in nets:
            nets[name] = module.add(h.Signal(name=name))
        return nets[name]

    def add(instance_name, instance_generator, **connections):
        pins = {pin: net(node) for pin, node in connections.items()}
        module.add(instance_generator(**pins), name=instance_name)

    return add


def ported_module(name, ports):
    """A module with the given ports, and its add()."""
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    return module, netlister(module, ports)


def bias_block(params=design.MIXER, name="mixer_bias"):
    """The bias-and-enable block alone, with its nets to the core as ports."""
    module, add = ported_module(name, BIAS_PORTS)
    for row in bias_devices(params):
        add(row.name, generator(row, name), **row.connections)
    return module


def gilbert_mixer(params=design.MIXER, name="gilbert_mixer"):
    module, add = ported_module(name, PORTS)

    # bias block, with the supply and switch replicas kept ahead of its LO bias rows in the netlist
    rows = bias_devices(params)
    split = [row.name for row in rows].index("msl")
    for row in rows[:split] + supply_replicas(params) + switch_replicas(params) + rows[split:]:
        add(row.name, generator(row, name), **row.connections)

    # revision B: the preset and the common-mode loop
    if params.loop and not params.boost:
        raise SizeError("the common-mode loop needs the boost's timing for its preset")
    extra = (preset_devices(params) if params.boost else ()) + (loop_devices(params) if params.loop else ())
    for row in extra:
        add(row.name, generator(row, name), **row.connections)

    # bias resistors to the gates
    rf_gate = resistor("rhigh", params.rf_gate_r)
    lo_gate = resistor("rhigh", params.bias_r)
    for resistor_name, source, gate, size in (
            ("rbnp", "nbias", "gnp", rf_gate), ("rbnn", "nbias", "gnn", rf_gate), ("rbpp", "m", "gpp", rf_gate),
            ("rbpn", "m", "gpn", rf_gate), ("rblp", "vlo", "glp", lo_gate), ("rbln", "vlo", "gln", lo_gate)):
        add(resistor_name, size, p=source, n=gate, b="vss")

    # coupling capacitors, top plates on the gates
    coupling_n, coupling_p = params.rf_couplings
    for array, plus, minus, sizes in (("cn", "rf", "gn", coupling_n), ("cp", "rf", "gp", coupling_p),
                                      ("cl", "lo", "gl", params.coupling)):
        add(array, mim_array(sizes, name=f"{name}_coupling_{array}")(),
            tp=f"{minus}p", tn=f"{minus}n", bp=f"{plus}p", bn=f"{plus}n", vss="vss")

    # core
    add("mn1", diff_pair(params.transconductor, name=f"{name}_transconductor")(), gp="gnp", gn="gnn", dp="xp", dn="xn",
        s="vss", b="vss")
    add("mb1", diff_pair(params.bleeder, name=f"{name}_bleeder")(), gp="gpp", gn="gpn", dp="xp", dn="xn", s="vdd",
        b="vdd")
    add("ms", quad(params.quad, name=f"{name}_quad")(), sp="xp", sn="xn", lop="glp", lon="gln", ifp="ifp", ifn="ifn",
        b="vss")
    load = resistor("rppd", params.load_r)
    add("rlp", load, p="vdd", n="ifp", b="vss")
    add("rln", load, p="vdd", n="ifn", b="vss")
    add("cf", mim_array(params.if_filter, name=f"{name}_if_filter")(), tp="ifp", tn="ifn", bp="vdd", bn="vdd",
        vss="vss")
    return module
