from .params import MimParams, MirrorParams, PairParams, QuadParams, RingParams

# starting sizes of the mixer's pairs, at 0.9 mA (NMOS) and 0.55 mA (PMOS) a side
TRANSCONDUCTOR = PairParams(device="nmos", finger_w=4.0, length=0.13, fingers_per_side=8, dummies_per_end=1)
BLEEDER = PairParams(device="pmos", finger_w=3.0, length=0.13, fingers_per_side=16, dummies_per_end=1)

# LO switches, 16 um each
LO_QUAD = QuadParams(finger_w=4.0, length=0.13, fingers_per_switch=4, dummies_per_end=1)

# bias mirror from the reference: reference, its return branch, the NMOS replica feed and the LO bias feed
BIAS_MIRROR = MirrorParams(device="pmos", finger_w=4.0, length=0.5, ratios=(1, 1, 2, 1), dummies_per_end=1)

# RF coupling capacitors in two halves of eight 9 um units, about 1 pF each
COUPLING = MimParams(
    unit_side=9.0,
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

NMOS_RING = RingParams(kind="p", width=1.0, contact_rows=2)
PMOS_RING = RingParams(kind="n", width=1.0, contact_rows=2)

RING_MARGIN = 0.5
