Primitives
==========

Every primitive is drawn by two generators that take the same parameter object. The schematic generator builds an
Hdl21 module, which ihp-hdl21 maps onto the kit's devices and netlists as SPICE. The layout generator places the
kit's SG13_dev PCells with klayout.db and draws all wiring itself. A size that the kit cannot draw is refused when
the parameter object is made, so neither view is ever written for it.

Differential pair
-----------------

Each side of the pair is split into four equal units. The units stand in two rows, ABBA above BAAB, so that both
sides share one centroid in x and in y. Dummy devices close every row end. Their gate, source and drain are tied
to a Metal1 bulk rail at each end of the pair, so LVS drops them and the schematic holds only the two sides.

The layout is drawn as one half (the upper row with its tracks) and the same half turned by 180 degrees about the
centre of the source track. The turn maps every A unit onto a B unit, so the wiring of one side is an exact turned
copy of the other, including vias, track lengths and the joins between the halves. Drain and source strips run
down from the upper row to horizontal Metal2 tracks between the rows. Gate fingers are joined by a poly bar with a
contact row above each unit, and taken up to two Metal2 gate tracks. Metal3 joins at both ends of the pair connect
each side's tracks in the two halves.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused when
   * - ``device``
     - ``nmos`` (sg13_lv_nmos) or ``pmos`` (sg13_lv_pmos)
     - any other name
   * - ``finger_w``
     - finger width in µm
     - under 0.15 µm, under 0.3 µm and not a multiple of 10 nm, or off the 5 nm grid
   * - ``length``
     - gate length in µm
     - under 0.13 µm or off the 5 nm grid
   * - ``fingers_per_side``
     - fingers of each side, four units of a quarter each
     - zero or negative, or not a multiple of 4
   * - ``dummies_per_end``
     - dummy fingers at each row end
     - negative

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - gp, gn
     - Metal2
     - gates of side A and side B
   * - dp, dn
     - Metal2
     - drains of side A and side B
   * - s
     - Metal2
     - common source track, 1 µm wide
   * - b
     - Metal1
     - bulk rails, which also hold the dummies

Guard ring
----------

The guard ring is a closed ring of Activ, contacts and Metal1 around a given box. A ``p`` ring carries pSD and is
tied to VSS, and is drawn around NMOS groups. An ``n`` ring sits in an NWell that covers the whole enclosed box,
is tied to VDD, and is drawn around PMOS groups. The ring's top and bottom sides run through the corners, and the
contact rows of the left and right sides stop short of them, so the contact spacing holds at the corners.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused when
   * - ``kind``
     - ``p`` (p+ on VSS) or ``n`` (n+ in NWell on VDD)
     - any other value
   * - ``width``
     - ring width in µm
     - too narrow for its contact rows, or off the 5 nm grid
   * - ``contact_rows``
     - contact rows across the ring
     - fewer than one

Test cells
----------

The test cells are drawn at the mixer's starting sizes and are signed off in signoff/primitives.toml. The pair
cells are extracted with wire resistance (``parasitics = "rc"``), because capacitance alone cannot unbalance the
two sides. Each pair sits in its guard ring, whose inner edge meets the pair's bulk rails.

.. list-table:: Test cells
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - diff_pair_n
     - NMOS transconductor pair, 8 fingers of 4 µm by 0.13 µm a side (32 µm), one dummy finger at each row end,
       p ring 1 µm wide
     - gp gn dp dn s vss
   * - diff_pair_p
     - PMOS bleeding pair, 16 fingers of 3 µm by 0.13 µm a side (48 µm), one dummy finger at each row end, n ring
       1 µm wide
     - gp gn dp dn s vdd
   * - guard_ring
     - one NMOS finger of 2 µm by 0.13 µm in a p ring
     - d g s vss

The planted fault guard_ring_spacing_cut draws the left side of the guard_ring cell's ring 0.1 µm from the
device's Activ. DRC must fail on it.

Sign-off results
----------------

The figures below are from ``signoff run signoff/primitives.toml`` in the CI run of the commit that added these
cells. The balance row pair_offset is not measured yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - diff_pair_n
     - 17.36 × 19.78
     - 343.38
     - 39.28
     - clean
     - 2 devices, 6 ports match
   * - diff_pair_p
     - 21.86 × 18.20
     - 397.85
     - 57.52
     - clean
     - 2 devices, 6 ports match
   * - guard_ring
     - 4.47 × 6.35
     - 28.38
     - 0.65
     - clean
     - 1 device, 4 ports match
