from dataclasses import dataclass, replace
from typing import Optional

from .params import MimParams, MirrorParams, PairParams, QuadParams, RingParams

# The mixer's transconductor and bleeding pairs. Their fingers match the bias replicas', and they
# are 4 um wide so that the transconductor keeps its saturation margin at the quad node's resting voltage.
TRANSCONDUCTOR = PairParams(device="nmos", finger_w=4.0, length=0.13, fingers_per_side=16, dummies_per_end=1)
BLEEDER = PairParams(device="pmos", finger_w=4.0, length=0.13, fingers_per_side=16, dummies_per_end=1)

# LO switches, 16 um each
LO_QUAD = QuadParams(finger_w=4.0, length=0.13, fingers_per_switch=4, dummies_per_end=1)

# bias mirror from the reference: reference, its return branch, the NMOS bias feed, the switch-current
# reference of the bleeding replica and the LO bias feed, in units of one 8 um finger, 16 um for each step of ratio
BIAS_MIRROR = MirrorParams(device="pmos", finger_w=8.0, length=0.5, ratios=(1, 1, 5, 2, 2), dummies_per_end=1,
                           unit_fingers=1)

# RF and LO coupling capacitors in two halves of eight 6.5 um units, about 0.52 pF each. A mismatch of the halves
# barely moves the input divider, but coupling between them loads it, so the halves are drawn apart with a
# grounded shield between them rather than interleaved.
COUPLING = MimParams(
    unit_side=6.5,
    rows=4,
    columns=4,
    assignment=(
        ("p", "p", "n", "n"),
        ("p", "p", "n", "n"),
        ("p", "p", "n", "n"),
        ("p", "p", "n", "n"),
    ),
    dummy_rings=1,
)

# IF low-pass capacitors across the loads in two halves of eight 18 um units, about 4 pF each
IF_FILTER = MimParams(
    unit_side=18.0,
    rows=4,
    columns=4,
    assignment=(
        ("p", "n", "n", "p"),
        ("n", "p", "p", "n"),
        ("p", "n", "n", "p"),
        ("n", "p", "p", "n"),
    ),
    dummy_rings=1,
)


@dataclass(frozen=True)
class LoopParams:
    """IF common-mode loop of revision B. MOS sizes are (finger width, length, fingers) and resistors (width,
    length), in um."""

    sense_r: tuple = (0.5, 34.0)
    reference_r: tuple = (0.5, 33.0)
    reference_sink: tuple = (2.0, 1.0, 2)
    cascode: tuple = (2.0, 0.5, 1)
    tail: tuple = (1.0, 1.0, 1)
    pair: tuple = (1.0, 4.0, 1)
    load: tuple = (1.0, 2.0, 1)
    correction: tuple = (4.0, 0.5, 16)
    correction_r: tuple = (0.5, 1.6)
    compensation: tuple = (10.0, 3.0, 1)
    zero_r: tuple = (0.5, 8.0)
    preset_copies: int = 4
    preset_sink: tuple = (1.6, 1.0, 8)
    switch: tuple = (1.0, 0.13, 1)


@dataclass(frozen=True)
class BoostParams:
    """EN-timed boost and preset of revision B. After en rises the boost lasts until the tap between boost_r and
    preset_r, and the preset until the far end of preset_r, has charged delay_c (an NMOS gate) past the logic
    threshold. Resistors are rhigh (width, length) and MOS sizes (finger width, length, fingers), in um."""

    boost_r: tuple = (0.5, 43.5)
    preset_r: tuple = (0.5, 24.5)
    delay_c: tuple = (7.0, 6.0, 1)
    kick: tuple = (1.0, 0.13, 1)
    kick_r: tuple = (0.5, 6.5)
    pull: tuple = (2.0, 0.13, 1)
    pull_r: tuple = (1.0, 3.8)
    pull_n_r: tuple = (1.0, 2.6)
    preset_pull_r: tuple = (0.5, 4.0)
    clamp_copies: int = 4


@dataclass(frozen=True)
class MixerParams:
    """Sizes of the Gilbert mixer. MOS sizes are (finger width, length, fingers) and resistors (width, length), in um."""

    transconductor: PairParams = TRANSCONDUCTOR
    bleeder: PairParams = BLEEDER
    quad: QuadParams = LO_QUAD
    bias_mirror: MirrorParams = BIAS_MIRROR
    coupling: MimParams = COUPLING
    if_filter: MimParams = IF_FILTER
    load_r: tuple = (2.0, 8.6)
    bias_r: tuple = (0.5, 3.5)
    source_r: tuple = (0.5, 20.0)
    reference_r: tuple = (0.5, 23.0)
    reference_unit: tuple = (2.0, 1.0, 1)
    reference_k: int = 4
    cascode: tuple = (4.0, 0.13, 1)
    n_replica: tuple = (4.0, 0.13, 1)
    p_replica: tuple = (4.0, 0.13, 1)
    switch_replica: tuple = (1.0, 0.13, 1)
    lo_diode: tuple = (2.0, 0.13, 1)
    startup_p: tuple = (0.5, 2.0, 1)
    startup_n: tuple = (4.0, 0.13, 8)
    startup_kick: tuple = (1.0, 0.13, 1)
    logic_p: tuple = (1.0, 0.13, 1)
    logic_n: tuple = (0.5, 0.13, 1)
    lo_rest: tuple = (0.15, 20.0, 1)
    # side of the cmim that couples the fall of enb into the reference mirror's gate when en rises; None leaves it out
    kick_side: Optional[float] = 16.0

    # revision B; None keeps the part of revision A
    coupling_n: Optional[MimParams] = None
    coupling_p: Optional[MimParams] = None
    gate_r: Optional[tuple] = None
    mirror_extra: tuple = ()
    replica_copies: int = 1
    loop: Optional[LoopParams] = None
    boost: Optional[BoostParams] = None

    @property
    def rf_couplings(self):
        """The coupling arrays of the NMOS and the PMOS gates."""
        return self.coupling_n or self.coupling, self.coupling_p or self.coupling

    @property
    def rf_gate_r(self):
        """The rhigh size of the RF gates' bias resistors."""
        return self.gate_r or self.bias_r


MIXER = MixerParams()

# Revision B, schematic only until its layout is drawn.
MIXER_B = replace(
    MIXER,
    coupling_n=replace(COUPLING, unit_side=10.5),
    coupling_p=replace(COUPLING, unit_side=10.0),
    if_filter=replace(IF_FILTER, unit_side=7.5),
    gate_r=(1.0, 1.65),
    bias_mirror=replace(BIAS_MIRROR, ratios=(1, 1, 5, 2, 2, 1)),
    replica_copies=2,
    source_r=(0.5, 16.0),
    mirror_extra=("ncas",),
    loop=LoopParams(),
    boost=BoostParams(),
    kick_side=None,
)

NMOS_RING = RingParams(kind="p", width=1.0, contact_rows=2)
PMOS_RING = RingParams(kind="n", width=1.0, contact_rows=2)

RING_MARGIN = 0.5
