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

Current mirror
--------------

The mirror is cascode-free, with every source on the rail that also holds the bulk. The first entry of the ratio
list is the reference, which is diode-connected inside the cell. Every group is drawn as two-finger units that
own their source strips and carry their drain strip in the middle, two units for each step of the group's ratio.
The units stand in one row as a palindrome with the reference in the middle and the outputs dealt outwards, so
every group has its centroid at the middle of the row. For the ratios 1, 1, 2, 1 the row reads
out2 out3 out1 out2 ref ref out2 out1 out3 out2, between one dummy at each end.

Drain strips run down to one Metal2 track for each group, and source strips to a wider source track, which is
tied to Metal1 rails at both ends. The gates are joined along a Metal1 line over the poly bars and taken down to
the reference track on Metal3 at the left end. The dummies' gates, sources and drains are tied to the rails.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused when
   * - ``device``
     - ``nmos`` or ``pmos``
     - any other name
   * - ``finger_w``, ``length``
     - finger width and gate length in µm
     - as for the pair
   * - ``ratios``
     - reference first, then each output, in whole units
     - fewer than two entries, or an entry that is not a positive whole number
   * - ``dummies_per_end``
     - dummy fingers at each row end
     - negative

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ref
     - Metal2
     - reference drain and common gate
   * - out1 to outN
     - Metal2
     - output drains, in the order of the ratio list
   * - s
     - Metal2
     - source track
   * - b
     - Metal1
     - rails, joined to the source track and holding the dummies

Guard-ring check
----------------

Extraction cannot show a missing guard ring, so ``make check-guardring`` reads every built layout that holds MOS
devices with ``python -m cusp_cells.checks.guard_ring``. The check fails unless every NMOS Activ region lies in the
hole of a closed p ring (pSD, outside NWell) and every PMOS region in the hole of a closed n ring (in NWell, no
pSD), with contacts on the ring, a closed Metal1 loop over it, and a metal path from that loop through Via1 and
Via2 to a ``vss`` or ``vdd`` label in the top cell. A missing file, a file that cannot be read, a layout with
several top cells of which none is named after the file, and a layout without MOS devices each fail.

The findings name the device and its position. A device with no ring at all is reported as "guard ring missing".
An open ring is reported with the position of its gap, and a ring of the wrong type or an untied ring is named as
such.

Known limits of the check:

* A tap whose Activ touches a device's Activ merges into the device region, and the device is reported as having
  no ring.
* Poly across a ring makes the ring read as a device.
* Any contact on the ring counts, so a ring contacted on one side only passes if its Metal1 loop is closed.
* Connectivity is followed from Cont up to Metal3, and only labels of the top cell in lower case count.
* Spacing between the ring and the devices is left to DRC.

Test cells
----------

The test cells are drawn at the mixer's starting sizes and are signed off in signoff/primitives.toml. The pair
and mirror cells are extracted with wire resistance (``parasitics = "rc"``), because capacitance alone cannot
unbalance them. Each core sits in its guard ring, whose inner edge meets the core's rails.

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
   * - current_mirror
     - PMOS bias mirror with ratios 1, 1, 2, 1 (reference, its return branch, the NMOS replica feed and the LO
       bias feed), fingers of 4 µm by 0.5 µm, 16 µm for each unit of ratio, one dummy finger at each end, n ring
     - ref out1 out2 out3 vdd
   * - guard_ring
     - one NMOS finger of 2 µm by 0.13 µm in a p ring
     - d g s vss

Balance benches
---------------

Both benches run on the rc-extracted cell at every corner. Each writes its operating points with ``wrdata`` and a
post script in cusp_cells/measure prints the figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Conditions
     - Measurement
   * - benches/pair.sp
     - pair.vos_uv
     - 1.8 mA tail into s, gates at 0.75·VDD ± vin/2, both drains held at the gate common mode, vin swept from
       −50 mV to 50 mV in 0.25 mV steps
     - the vin at which the drain currents are equal, by linear interpolation. A sweep without a crossing, a
       difference that does not rise with vin, or a garbled table fails
   * - benches/mirror.sp
     - mirror.ratio_error_pct
     - 25 µA drawn from ref, every output held at V(ref) by a follower
     - each output's error against its drawn ratio, and the figure is the error of largest size with its sign

The measurements were compared once with a second simulation and with a hand calculation, in the unit tests
(``make test``). For a schematic pair with 2 Ω added to the source of side p, the sweep gives 2085.6 µV, a servo
loop that holds both drain currents equal gives 2085.4 µV, and I·R alone gives 1800 µV, the rest being body
effect. For mirror stand-ins drawn with whole fingers added or removed, the errors come out at −25 %, +12.5 % and
+25 % within 0.001 %, and agree within 0.001 % with a second deck that holds the outputs with fixed sources.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted
     - Caught by
   * - guard_ring_spacing_cut
     - the left side of the guard_ring cell's ring drawn 0.1 µm from the device's Activ
     - DRC (Act.b, pSD.d, M1.b, M1.e)
   * - guard_ring_missing
     - the guard ring instance deleted from the built diff_pair_n layout
     - ``make check-guardring``, which reports "guard ring missing"
   * - pair_wiring_unbalanced
     - side A's sources taken to the source track through a Metal2 lead with one via per strip and a Metal3 drop
     - spec:pair_offset
   * - mirror_wiring_unbalanced
     - out2's sources taken to the source track through a Metal2 lead and a seven-leg Metal3 serpentine
     - spec:mirror_ratio

Because the pair is drawn as one half and its turned copy, any change inside the half reaches both sides
equally. The pair's fault therefore draws the two halves apart.

Sign-off results
----------------

The figures below are from ``signoff run signoff/primitives.toml`` in the CI run of the commit that added the
current mirror and the balance benches.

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
   * - current_mirror
     - 35.84 × 12.84
     - 460.19
     - 48.00
     - clean
     - 4 devices, 5 ports match
   * - guard_ring
     - 4.47 × 6.35
     - 28.38
     - 0.65
     - clean
     - 1 device, 4 ports match

.. list-table:: Balance rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - pair_offset (µV)
     - ±500
     - 0.028
     - 0.028
     - 0.028
     - 0.028
   * - mirror_ratio (%)
     - ±2
     - 0.025
     - 0.023
     - 0.029
     - 0.023

With the planted wiring faults the rows read 8529 µV to 8680 µV (pair) and −6.7 % to −8.4 % (mirror).
