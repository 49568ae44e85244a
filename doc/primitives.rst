Primitives
==========

Every primitive is drawn by two generators that take the same parameter object. The schematic generator builds an
Hdl21 module, which ihp-hdl21 maps onto the kit's devices and netlists as SPICE. The layout generator places the
kit's SG13_dev PCells with klayout.db and draws all wiring itself. A size that the kit cannot draw is refused when
the parameter object is made, so neither view is ever written for it.

Every size must be a finite number and every count a whole number. A finger count of 8.0 or '8' and a NaN or
infinite width are refused with a SizeError that names the field. Each generator also has a maximum for every
size, given in the parameter tables below. The maxima were drawn in eleven cells, each with the other maxima of its
generator: NMOS and PMOS pairs, quads, mirrors and guard-ring probes at the shortest and the longest length, rings
of 5 µm, and MiM arrays of 6 × 6 units of 50 µm, of 16 × 16 units and of one row of 16. The kit's DRC decks
(ihp-sg13g2.drc with the recommended rules, and sg13g2_maximal.drc) found no error in any of them in KLayout
0.30.8 on 2026-12-23, in a run outside CI whose script was not kept, so that run cannot be named or repeated.
Part of the maxima are drawn by size-corner cells that CI checks on every landing (Size-corner cells): the NMOS and
PMOS pairs and the quad at the largest width and length with eight dummies per end, the MiM array of 50 µm units and
the rings of 5 µm, all clean in DRC and LVS in the clean-clone CI run ci-26 at commit c7b8c5b. The mixer's largest
sizes (8 µm fingers, 0.5 µm length, 16 fingers a side, ratio 5, 18 µm MiM units in 4 × 4 arrays and 1 µm rings) are
inside every maximum.

Every coordinate is snapped to the 5 nm grid by one function, which takes a value halfway between grid points up.
A placement origin is snapped before any edge is taken from it, so a shape and a label drawn at the same offset
land on the same grid point.

Generator interface
-------------------

Each primitive has one public function, importable from ``cusp_cells`` once ``make venv`` has installed the
package into the venv. It takes the parameter object and an optional name and returns a cell that holds both
views (cusp_cells/cells.py, ``Cell``):

.. list-table::
   :header-rows: 1

   * - Function
     - Parameters
     - Ports
   * - ``diff_pair(params, name=None, ring=None)``
     - ``PairParams``, and a ``RingParams`` of the device's type
     - gp gn dp dn s, and vss or vdd
   * - ``current_mirror(params, name=None, ring=None)``
     - ``MirrorParams``, and a ``RingParams`` of the device's type
     - ref out1 ..., and vss or vdd, which also holds the sources
   * - ``lo_quad(params, name=None, ring=None)``
     - ``QuadParams``, and a p ``RingParams``
     - sp sn lop lon ifp ifn vss
   * - ``mim_array(params, name=None)``
     - ``MimParams``
     - a top-plate and a bottom-plate port of each group, and vss where there are dummies
   * - ``guard_ring(probe=ProbeParams(), name=None)``
     - ``ProbeParams``, the device that the ring encloses
     - d g s, and vss or vdd

``cell.write_spice(path)`` and ``cell.write_gds(path)`` write the views. Each writes to a scratch file beside the
path and renames it when it is whole, so a build that fails leaves nothing at the path. A path that is a folder,
lies under a file or in a folder that cannot be written, and a GDS path that does not end in .gds are refused with a
BuildError before anything is written. A parameter object or ring of another class is refused with a SizeError. The
ring follows the device type unless one is given, and a ring of the other type is refused. Without a name, the name
is made from the sizes (``diff_pair_n_w1p5_l0p2_f8_d1`` for 8 fingers of 1.5 µm by 0.2 µm a side), so cells of
different sizes never share one. An explicit name that a cell of other parameters already holds is refused. Every
subcell of the schematic and of the GDS carries the cell's name, the kit's PCells too, so two GDS files read into
one layout never merge cells of different sizes. tests/test_public_api.py builds a pair and a mirror from a script
outside the project's root.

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
     - under 0.15 µm, under 0.3 µm and not a multiple of 10 nm, off the 5 nm grid, or over 16 µm (with 20 µm
       fingers the middle of a PMOS pair's finger lies more than 20 µm from an n+ tap, which breaks the latch-up
       rule LU.a)
   * - ``length``
     - gate length in µm
     - under 0.13 µm, off the 5 nm grid, or over 10 µm (the longest length drawn and checked)
   * - ``fingers_per_side``
     - fingers of each side, four units of a quarter each
     - zero or negative, over 64 (the most fingers drawn and checked), or not a multiple of 4
   * - ``dummies_per_end``
     - dummy fingers at each row end
     - negative, or over 8 (the largest pair and quad are drawn with eight)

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
     - too narrow for its contact rows, off the 5 nm grid, or over 5 µm (the widest ring drawn and checked, with
       14 contact rows)
   * - ``contact_rows``
     - contact rows across the ring
     - fewer than one, or more than the width holds

Current mirror
--------------

The mirror is cascode-free, with every source on the rail that also holds the bulk. The first entry of the ratio
list is the reference, which is diode-connected inside the cell. Every group is drawn as units of one finger, or
of two fingers that carry their drain strip in the middle, and each unit owns its source strips; there are two
units for each step of the group's ratio.
The units stand in one row as a palindrome with the reference in the middle and the outputs dealt outwards, so
every group has its centroid at the middle of the row. For the ratios 1, 1, 5, 2, 2 of the mixer's bias the row
reads out2 out2 out2 out4 out3 out2 out1 out4 out3 out2 ref
ref out2 out3 out4 out1 out2 out3 out4 out2 out2 out2, between one dummy at each end.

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
     - fewer than two entries, more than nine (eight outputs), or an entry that is not a whole number from 1 to 8
       (eight outputs of ratio 8 were drawn and checked)
   * - ``dummies_per_end``
     - dummy fingers at each row end
     - negative, or over 8 (the largest pair and quad are drawn with eight)
   * - ``unit_fingers``
     - fingers of each unit, 1 or 2 (default 2)
     - any other value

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

LO switching quad
-----------------

The quad holds the four commutating switches of a Gilbert cell. Each switch is split into four equal units. The
upper row reads ms1 ms2 ms3 ms4 ms4 ms3 ms2 ms1 between dummies, and the lower row is the same half turned by 180
degrees. The turn swaps sp with sn and ifp with ifn and keeps both LO phases, so it maps ms1 onto ms4 and ms2 onto
ms3. Every switch then has two units in each row, all four share one centroid at the middle, and each LO phase
and each IF side has the same centroid.

.. list-table:: Switches
   :header-rows: 1

   * - Switch
     - Source
     - Gate
     - Drain
   * - ms1
     - sp
     - lop
     - ifp
   * - ms2
     - sp
     - lon
     - ifn
   * - ms3
     - sn
     - lon
     - ifp
   * - ms4
     - sn
     - lop
     - ifn

Source and drain strips run down to four Metal2 tracks between the rows, and the gates up to the two LO tracks.
Metal3 joins at each end connect each net's track in one half to the track that carries the same net in the
turned half, so every LO phase is reached from both ends alike. The ports are labelled on Metal3 at the middle of
the joins, so both halves reach them alike. The generator has no parameter that draws one switch smaller than
the others.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused when
   * - ``finger_w``, ``length``
     - finger width and gate length in µm
     - as for the pair
   * - ``fingers_per_switch``
     - fingers of each switch, four units of a quarter each
     - zero or negative, over 64 (the most fingers drawn and checked), or not a multiple of 4
   * - ``dummies_per_end``
     - dummy fingers at each row end
     - negative, or over 8 (the largest pair and quad are drawn with eight)

The ports are sp, sn, lop, lon, ifp and ifn on Metal3, and the bulk rail b on Metal1.

Offset sensitivity
~~~~~~~~~~~~~~~~~~

The mixer's quad_asymmetric fault draws one switch smaller, and it must move the offset row by itself. The quad was
run alone with ``make study-quad`` (benches/quad_sensitivity.py), outside CI, at every corner of the
specification: 0.35 mA ideal tail currents into sp and sn, 1 kΩ ideal loads to VDD with 1 pF on each IF pin, and
the LO at 2.44 GHz with 0.4 V peak on each gate around 0.9 V. The figure is the mean of v(ifp) − v(ifn) over 50
whole LO periods after 40 ns (cusp_cells/measure/offset.py), with ms1 drawn with fewer of its four fingers.

.. list-table:: Mean IF offset in mV, ms1 with fingers removed (run of 2026-12-22)
   :header-rows: 1

   * - Corner
     - none
     - 1 of 4
     - 2 of 4
     - 3 of 4
   * - tt
     - 0.00
     - 5.66
     - 15.04
     - 35.50
   * - ss_hot
     - 0.00
     - 5.96
     - 15.88
     - 38.02
   * - ff_cold
     - 0.00
     - 5.29
     - 14.08
     - 33.19
   * - ff_hot
     - 0.00
     - 6.14
     - 16.25
     - 38.18

One finger fewer moves the mean by 5.3 mV to 6.1 mV, and halving the switch by 14.1 mV to 16.3 mV. Only three of
four fingers removed pass 30 mV here, at 33.2 mV to 38.2 mV. The load drop in this run is 0.35 V, so the
quad_asymmetric fault is sized again on the mixer, whose IF drop may differ.

MiM capacitor array
-------------------

The array places the kit's cmim PCell as square units on a regular grid, 2.1 µm apart. An assignment matrix names
the group of every unit, or holds "." for a dummy, with its first row drawn on top, and rings of dummy units
surround the active ones. The dummies' plates are joined along the rings and to the dummies inside the array, which
must reach the ring through other dummies, and their top plates are tied to their bottom plates through TopVia1 in
the gaps between them. LVS therefore drops the dummies, and they are brought out as vss.

Each group's top plates rise through TopVia2 to a TopMetal2 bus of its own over every column, and its bottom plates
drop through Via4 to a Metal4 bus of its own under the column. Via4 must stay 0.81 µm off the MIM, so the cuts sit
on short Metal5 tabs out of the bottom plates. A group's Metal4 bus runs under another group's TopMetal2 bus rather
than its own. The kit's top plate can be wider than its unit (6.30 µm on a unit of 6.18 µm), so the TopMetal2 buses
of a column keep to the plate's middle, within the unit side plus the 2.1 µm gap less the TopMetal2 space, and
stay clear of the next column's. A column's buses run side by side over its whole length, and TopMetal2 must keep
5 µm from a line wider than 5 µm over a parallel run of more than 50 µm (the kit's recommended rule TM2.bR), so
the buses are either at most 5 µm wide at the 2 µm minimum space, or wider at 5 µm from each other and from the
next column's. The wider buses are taken only where they hold more TopVia2 cuts across than 5 µm ones
(``top_buses`` in cusp_cells/params.py): two groups on the IF filter's 18 µm units get 5 µm buses at 2 µm, and
on 50 µm units 21.05 µm buses at 5 µm. The buses end on bars beyond the top and bottom rows, TopMetal1 for the top
plates and Metal5 for the bottom plates, and the ports are labelled on these bars. Groups in even places, counted in
the order in which they first appear in the matrix, take their top plates up and their bottom plates down, and the
others go the other way. Routing between the units on TopMetal1 and Metal5 would need gaps of about 8 µm, because of
TopMetal1's width and spacing of 1.64 µm.

Every group must have its centroid at the centre of the array, unless the array is split. In a common-centroid
array such as p n n p over n p p n, twice, a half turn about the centre maps every p unit onto an n unit, and
because the two groups are routed in opposite directions it also maps the whole p wiring onto the n wiring. The
two halves therefore carry equal wiring capacitance, whatever the extraction.

A split array holds two groups apart on either side of the vertical axis, each the mirror image of the other, for
example columns p p n n, or p p . n n with a column of dummies between the halves. Both halves take their top
plates up and their bottom plates down, their bars share one row above and one row below the array, and each
half's TopMetal2 buses keep to the side of the column away from the axis. The mirror image about the axis maps
the whole p wiring onto the n wiring. A grounded shield is drawn on the axis, so that no bus or bar of one half
runs beside or over the other half's:

* a TopMetal2 strip 2 µm wide from the bottom dummy row to the top of the top-plate bars, tied through TopVia2 to
  the dummy plates under it and to the TopMetal1 strip,
* a TopMetal1 strip between the top-plate bars, joined to the top dummy row,
* a Metal5 strip 1 µm wide between the bottom-plate bars, joined to the bottom dummy row,
* a Metal4 strip 1 µm wide between the Metal4 buses, from the bottom-plate bars up to the top dummy row, tied to
  the Metal5 strip through Via4 beside the bars.

The long strips are kept at the minimum width, so that no wide-line space applies to them (TM2.bR above), and
Metal4 and TopMetal2 wider than 30 µm need slits. A split array needs a dummy ring to tie its shield to vss.

Sign-off's DRC does not hold TM2.bR. The kit's KLayout deck writes the rule as the separation of TopMetal2 from
its own wide part, and its run_drc.py with ``--table=topmetal2`` reports nothing even for gaps of 2.0 µm and
2.46 µm beside 7.82 µm lines over runs of 58 µm to 78 µm (the layouts of commit 1394a4b). The layout tests
therefore take each wide part of TopMetal2 against every other TopMetal2 polygon (tests/wide_metal.py) on the
arrays of tests/test_mim_array.py, on every MiM size-corner cell and on the mixer. That check does not look at a
notch within one polygon.

The split gives up the interleaving's matching against gradients for a low coupling between the halves. It suits
the mixer's RF and LO coupling capacitors, whose two halves feed the two gates of a pair in antiphase. A
capacitance Cx from one half's top plate into the other half's plates loads each gate with about 2 Cx and lowers
the input divider by about 2 Cx/Cc, while a mismatch of 1 % between the halves moves the divider by only 0.03 %.
The IF filter capacitors sit across the loads, where their halves' coupling only adds to the filter, and keep the
common-centroid pattern.

The test cell holds the coupling capacitors, split as p p n n in every row. The figures below are from
``signoff sim signoff/primitives.toml mimarray --corner X`` on 2026-12-23, the interleaved row on the cell as it
was drawn before the split, and from ``signoff extract`` for the wiring capacitances. The ratio error reads
0.000 % at every corner in both.

.. list-table:: Coupling between the halves of the test cell
   :header-rows: 1

   * - Assignment
     - Size (µm)
     - tp to tn (fF)
     - tp to bn (fF)
     - coupling_pct, tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - p n n p over n p p n, twice
     - 50.70 × 60.70
     - 21.39
     - 2.29
     - 4.554
     - 4.149
     - 4.151
     - 5.045
   * - p p n n, shielded
     - 50.70 × 55.70
     - 1.55
     - 0.15
     - 0.326
     - 0.297
     - 0.297
     - 0.361

The remaining 1.70 fF grows with the length of the columns next to the axis (2.55 fF for six rows of
p p p p n n n n), and the cell without the shield reads 1.88 fF. With a column of dummies between the halves
(p p . n n, 59.30 µm × 55.70 µm), which puts their units 10.7 µm apart, Magic extracts no capacitance between
them.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Refused when
   * - ``unit_side``
     - side of a square unit in µm
     - under 1.14 µm, off the 5 nm grid, too small for one 2 µm TopMetal2 bus for each group at 2 µm spacing
       (6.18 µm for two groups), or over 50 µm (the kit allows 75 µm, but the buses of two
       groups on 75 µm units are 33.55 µm wide, over the 30 µm that TopMetal2 may have without slits, rule
       Slt.c.TM2)
   * - ``rows``, ``columns``
     - active units in each column and in each row
     - zero, over 16, or not the shape of the assignment matrix
   * - ``assignment``
     - group name of each unit, or "." for a dummy, first row on top
     - fewer than two groups, a name that is not a port name in lower case, a group whose centroid is not the
       centre of the array unless the array is split into two mirrored halves apart on either side of the vertical
       axis, a split array without a dummy ring, or a dummy that does not reach the ring through other dummies
   * - ``dummy_rings``
     - rings of dummy units around the active array
     - negative
   * - (all)
     - MIM area of the array with its dummy rings
     - over 174800 µm², the kit's recommended total for a chip (rule MIM.gR)

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - tp, tn (t and the group name)
     - TopMetal1
     - top plates of a group, on a bar beyond the top row for groups in even places and beyond the bottom row for
       the others, and beyond the top row for both halves of a split array
   * - bp, bn (b and the group name)
     - Metal5
     - bottom plates of a group, on a bar on the other side from its top plates
   * - vss
     - Metal5
     - dummy plates, labelled on the first dummy unit, and left out when there are no dummy rings

Guard-ring check
----------------

Extraction cannot show a missing guard ring, so ``make check-guardring`` reads every built layout that holds MOS
devices with ``python -m cusp_cells.checks.guard_ring``. The check fails unless every NMOS Activ region lies in the
hole of a closed p ring (pSD, outside NWell) and every PMOS region in the hole of a closed n ring (in NWell, no
pSD), with contacts on the ring, a closed Metal1 loop over it, and a metal path from that loop through the vias up
to TopMetal2 to a ``vss`` or ``vdd`` label in the top cell, on any metal. A missing file, a file that cannot be
read, a layout with several top cells of which none is named after the file, and a layout without MOS devices each
fail.

The findings name the device and its position. A device with no ring at all is reported as "guard ring missing".
An open ring is reported with the position of its gap, and a ring of the wrong type or an untied ring is named as
such.

Known limits of the check:

* A tap whose Activ touches a device's Activ merges into the device region, and the device is reported as having
  no ring.
* Poly across a ring makes the ring read as a device.
* Any contact on the ring counts, so a ring contacted on one side only passes if its Metal1 loop is closed.
* Connectivity is followed from Cont up to TopMetal2, and only labels of the top cell in lower case count.
* Spacing between the ring and the devices is left to DRC.

Test cells
----------

The test cells are drawn at the mixer's starting sizes and are signed off in signoff/primitives.toml. The pair
and mirror cells are extracted with wire resistance (``parasitics = "rc"``), because capacitance alone cannot
unbalance them. Each core sits in its guard ring, whose inner edge meets the core's rails. The MiM array holds
nothing in the substrate and has no ring.

The guard-ring test cell's probe is set by its device, finger width, length and fingers. An NMOS probe sits in a
p ring on vss and a PMOS probe in an n ring on vdd. A net of one strip is labelled on its Metal1 strip. The strips
of a larger net are joined on a Metal2 track below the Activ, with the drain track nearest, and one poly bar joins
the gates. The probe takes the pair's limits on finger width and length and up to 64 fingers. The three
size_guard_ring cells are the parameter sets that once broke the generator (an off-grid sliver of 5 nm, and a
crash on three fingers), kept as cells of the primitives' sign-off.

.. list-table:: Test cells
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - diff_pair_n
     - NMOS transconductor pair, 16 fingers of 4 µm by 0.13 µm a side (64 µm), one dummy finger at each row end,
       p ring 1 µm wide
     - gp gn dp dn s vss
   * - diff_pair_p
     - PMOS bleeding pair, 16 fingers of 4 µm by 0.13 µm a side (64 µm), one dummy finger at each row end, n ring
       1 µm wide
     - gp gn dp dn s vdd
   * - lo_quad
     - NMOS LO switches, 4 fingers of 4 µm by 0.13 µm each (16 µm), one dummy finger at each row end, p ring
     - sp sn lop lon ifp ifn vss
   * - current_mirror
     - PMOS bias mirror of the mixer with ratios 1, 1, 5, 2, 2 (reference, its return branch, the NMOS bias feed,
       the switch-current reference and the LO bias feed), units of one finger of 8 µm by 0.5 µm, 16 µm for
       each step of ratio, one dummy finger at each end, n ring
     - ref out1 out2 out3 out4 vdd
   * - guard_ring
     - one NMOS finger of 2 µm by 0.13 µm in a p ring (the default probe)
     - d g s vss
   * - size_guard_ring_long
     - one NMOS finger of 2 µm by 0.875 µm in a p ring, whose 1.555 µm Activ puts the centred origin halfway
       between grid points
     - d g s vss
   * - size_guard_ring_fingers
     - three NMOS fingers of 2 µm by 0.13 µm in a p ring
     - d g s vss
   * - size_guard_ring_pmos
     - four PMOS fingers of 1.5 µm by 0.13 µm in an n ring
     - d g s vdd
   * - mim_array
     - RF and LO coupling capacitors in two halves p and n, 4 × 4 units of 6.5 µm by 6.5 µm with eight in each
       half (515.3 fF drawn), split as p p n n with a grounded shield between the halves, one ring of dummies,
       extracted with capacitance alone
     - tp tn bp bn vss

Balance benches
---------------

Every bench runs on its extracted cell at every corner. The decks are generated by cusp_cells/benches.py, one for
each kind with every cell of that kind in it (``make benches`` writes build/benches/*.sp), and the same generator
writes the benches of one's own cells (Cell libraries of one's own). Each deck writes its operating points with
``wrdata`` and the cells' drawn ratios to BENCH.drawn, and a post script in cusp_cells/measure prints each cell's
figures under the cell's name and the worst of them under the name below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Conditions
     - Measurement
   * - pair
     - pair.vos_uv
     - diff_pair_n with a 1.8 mA tail sink into VSS and diff_pair_p with a 1.1 mA tail source from VDD (0.9 mA
       and 0.55 mA a side). A loop sets each pair's gate common mode so that its tail node sits on its rail, as
       the mixer's sources do. Gates at that common mode ± vin/2, both drains held at it, vin swept from −50 mV to
       50 mV in 0.25 mV steps
     - for each pair the vin (gp − gn) at which the drain currents are equal, by linear interpolation
       (diff_pair_n_vos_uv, diff_pair_p_vos_uv), and the figure is the offset of larger size with its sign. The difference must rise
       with vin for the NMOS pair and fall for the PMOS pair. A sweep without a crossing, a difference that runs
       the other way, or a garbled table fails
   * - quad
     - quad.ron_spread_pct
     - sp and sn held at 0.35 V, ifp and ifn 10 mV above, one LO phase at VDD and the other at VSS, then the
       other way round
     - each switch's resistance between its source and drain ports, and the largest difference among the four
       against their mean
   * - mirror
     - mirror.ratio_error_pct
     - 11 µA drawn from ref, the mixer's reference current at tt, every output held at V(ref) by a follower
     - each output's error against its drawn ratio, and the figure is the error of largest size with its sign
   * - mimarray
     - mimarray.ratio_error_pct, mimarray.coupling_pct
     - top plates at 0.75·VDD and bottom plates at 0 V, 1 V of AC at 10 MHz on the top plate of one half with
       every other node at AC ground, then on the other half
     - each half's capacitance as the current into its bottom plate over 2πf·V, and the ratio figure is the
       error of the p to n ratio against the drawn ratio. A half's coupling is the current into the other half's
       top and bottom plates over 2πf·V, and coupling_pct is the larger of the two couplings, each against its
       own half (coupling_ff is the larger in fF). A missing, short or garbled table, a capacitance that is not
       positive, or a negative coupling fails

The measurements were compared once with a second simulation and with a hand calculation, in the unit tests
(``make test``). For stand-ins with 2 Ω added to the source of side p in a pair of 32 µm NMOS devices and 5 Ω
added there in a pair of 48 µm PMOS devices, the sweep gives 2108.7 µV and −3344.0 µV. Servo loops that hold
each pair's drain currents equal give 2108.4 µV and −3343.4 µV, and I·R alone gives 1800 µV and −2750 µV, the
rest being body effect. The PMOS offset is negative because side p's current falls as its gate rises. For mirror stand-ins drawn with whole fingers added or removed, the errors come out at −25 %, ±5 %
and +25 % within 0.001 %, and agree within 0.001 % with a second deck that holds the outputs with fixed sources.
For a MiM stand-in with eight cap_cmim units of 9 µm by 9 µm from tp to bp, eight of 9 µm by 9.5 µm from tn to
bn and one more unit from tp to bn, the bench gives 983.52 fF and 1037.84 fF, a ratio error of −5.234 %. Both
capacitances agree within 0.001 % with the hand values from the drawn areas and edges and the kit's cap_cmim
coefficients of 1.5 fF/µm² and 40 aF/µm, and the unit across the halves does not show in either. It shows as
p's coupling instead, 122.94 fF within 0.001 %, and n's coupling reads 0. For matched stand-in halves with 3 fF
from tp to tn, 1.5 fF from tp to bn and 0.5 fF from tn to bp, the bench gives couplings of 4.5 fF and 3.5 fF within
0.001 %, and the 7 fF from bp to bn and 4 fF from tp to vss in the same deck do not count.

The generated benches were checked the same way on cells that the project's own run does not hold. An NMOS mirror
stand-in drawn 2:1:4, with out2 given 7 fingers for 8, and the PMOS stand-in whose out1 has 3 fingers for 4 were
run in one deck. The errors read −12.500 % and −25.000 % within 0.01 %, so the NMOS meters read with the right
sense and the reference of two units is taken from the drawn file. A three-group MiM stand-in of 4, 4 and 1 units
(10 µm by 10 µm, 10 µm by 10.5 µm and 10 µm by 9.5 µm), run beside the two-group one, gives 606.40 fF, 636.56 fF
and 144.06 fF, each within 0.001 % of the hand value, and its couplings of 3 fF and 1.5 fF within 0.001 %.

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
   * - quad_wiring_unbalanced
     - ms1's drains in the drawn half taken to the ifp track through a Metal2 lead and a Metal3 drop, which the
       turned half repeats on ms4
     - spec:quad_balance
   * - mirror_wiring_unbalanced
     - out2's sources taken to the source track through a Metal2 lead and a seven-leg Metal3 serpentine
     - spec:mirror_ratio
   * - mim_wiring_unbalanced
     - p's bars carried on at the left, the bottom-plate bar as a Metal5 lead round the left side and back under
       the top-plate bar, and the top-plate bar as a TopMetal1 lead down the left side over it, so that the two
       run one over the other down the left side of the array
     - spec:mim_ratio
   * - mim_coupling_interleaved
     - the coupling capacitors drawn with the common-centroid assignment of the IF filter, which puts a TopMetal2
       bus of each half side by side over every column and over the other half's top plates
     - spec:mim_coupling

Because the pair is drawn as one half and its turned copy, any change inside the half reaches both sides
equally. The pair's fault therefore draws the two halves apart.

Crossings
---------

Each balance bench was run once outside CI on the extracted cells at the corners that the specification leaves
out, the same eight as the mixer's (Mixer, Crossings), with ``make study-crossings`` (2026-12-23). Every figure
is far inside its limit, and none moves by more than a few hundredths of a percent from the four corners of the
specification.

.. list-table:: Crossings of the extracted primitives
   :header-rows: 1

   * - Crossing
     - pair.vos_uv (µV)
     - mirror.ratio_error_pct (%)
     - quad.ron_spread_pct (%)
     - mimarray.ratio_error_pct (%)
     - mimarray.coupling_pct (%)
   * - ss_cold_low
     - 0.0069
     - 0.059
     - 0.058
     - 0
     - 0.30
   * - ff_hot_low
     - 0.0067
     - 0.044
     - 0.016
     - 0
     - 0.36
   * - ss_hot_high
     - 0.0068
     - 0.045
     - 0.023
     - 0
     - 0.30
   * - sf
     - 0.0067
     - 0.050
     - 0.035
     - 0
     - 0.33
   * - fs
     - 0.0067
     - 0.050
     - 0.022
     - 0
     - 0.33
   * - ss_hot_passives
     - 0.0068
     - 0.045
     - 0.029
     - 0
     - 0.36
   * - ff_cold_passives
     - 0.0068
     - 0.058
     - 0.014
     - 0
     - 0.36
   * - ff_hot_passives
     - 0.0067
     - 0.044
     - 0.0056
     - 0
     - 0.30

Size-corner cells
-----------------

A fixed table in cusp_cells/cells.py (``SIZE_CELLS``) builds each generator at the ends of its ranges, through
the public functions, as cells named size_*. Each is listed in signoff/primitives.toml with capacitance-only
extraction and no bench, so it gets DRC, LVS and extraction in CI, and each that holds MOS devices is in the
guard-ring check. Every one of them is clean in DRC and LVS in ``signoff run signoff/primitives.toml`` of the
clean-clone CI run ci-26 at commit c7b8c5b.

.. list-table::
   :header-rows: 1

   * - Cells
     - Parameters
   * - size_pair_n_smallest, size_pair_p_smallest
     - pair, 4 fingers of 0.15 µm by 0.13 µm a side, no dummies
   * - size_pair_n_largest, size_pair_p_largest
     - pair at the generator's maxima, 64 fingers of 16 µm by 10 µm a side, eight dummies per end
   * - size_mirror_n_two, size_mirror_p_two
     - mirror, ratios 1, 1, 1 (two outputs) in one-finger units of 0.15 µm by 0.13 µm, no dummies
   * - size_mirror_n_five, size_mirror_p_five
     - mirror, ratios 1, 6, 2, 3, 5, 6 in two-finger units of 5 µm by 2 µm, two dummies per end
   * - size_quad_smallest
     - quad, 4 fingers of 0.15 µm by 0.13 µm a switch, no dummies
   * - size_quad_largest
     - quad, 16 fingers of 16 µm by 10 µm a switch (the maximum width and length), eight dummies per end
   * - size_mim_smallest
     - MiM array of 2 × 2 common-centroid units of 6.18 µm (the smallest side for two groups), one dummy ring
   * - size_mim_large
     - MiM array of 2 × 2 common-centroid units of 50 µm (the maximum), one dummy ring
   * - size_mim_oblong
     - MiM array of 2 × 6 units of 6.5 µm, split into halves
   * - size_mim_bare
     - MiM array of 3 × 3 units of 6.5 µm, common-centroid, no dummy ring
   * - size_ring_p_narrow, size_ring_n_narrow
     - the default probe in a ring 0.3 µm wide with one contact row
   * - size_ring_p_wide, size_ring_n_wide
     - the default probe in a ring 5 µm wide (the maximum) with 14 contact rows
   * - size_guard_ring_long, size_guard_ring_fingers, size_guard_ring_pmos
     - the probes that once broke the generator (Guard ring)

``benches/size_budget.py`` runs signoff's DRC, LVS and extraction on the 21 size-corner cells alone. On two
quiet cores (2026-12-23, after the changes above) DRC took 22.7 s and LVS and extraction 19.0 s each, side by side
in 23 s of wall time.

Under 0.3 µm the kit draws a finger as a dogbone. The Activ narrows to the finger width under the gate, the gate
ends 0.18 µm past the narrow part, which is short of a bar placed 0.18 µm past the contact heads, and the Metal1
strips stop 0.02 µm inside the heads. The row generator therefore places such a PCell in a unit cell of its own
that carries each gate on to the usual extension past the heads at both ends and each strip over the heads' whole
height, so a narrow unit has the outline of a wide one, and the gate bars, strip runs and dummy ties of the rows
are drawn as for any other width. From 0.3 µm the kit's PCell is placed as it is. The bias block of the mixer
keeps its own bar, which starts where the kit's gates end.

Sign-off results
----------------

The figures below are from ``signoff run signoff/primitives.toml`` in the clean-clone CI run ci-21 at commit
2faa289 (two cores, empty HOME, 2026-12-23), which ended in SIGNOFF OPEN with only the size-corner cells of
signoff/pending failing. Every figure of the table agrees with that run's report.json to the digits shown. The
clean-clone CI run ci-26 at commit c7b8c5b ended in SIGNOFF PASS with the same figures for the cells of the table,
whose layouts are unchanged.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - diff_pair_n
     - 21.44 × 19.78
     - 424.08
     - 58.92
     - clean
     - 2 devices, 6 ports match
   * - diff_pair_p
     - 21.86 × 20.20
     - 441.57
     - 62.53
     - clean
     - 2 devices, 6 ports match
   * - current_mirror
     - 48.40 × 17.64
     - 853.78
     - 96.97
     - clean
     - 5 devices, 6 ports match
   * - lo_quad
     - 24.16 × 21.68
     - 523.79
     - 70.36
     - clean
     - 4 devices, 7 ports match
   * - guard_ring
     - 4.47 × 6.35
     - 28.38
     - 0.65
     - clean
     - 1 device, 4 ports match
   * - mim_array
     - 50.70 × 55.70
     - 2824.0
     - 98.59
     - clean
     - 16 devices, 5 ports match
   * - size_guard_ring_long
     -
     - 32.96
     - 0.84
     - clean
     - 1 device, 4 ports match
   * - size_guard_ring_fingers
     -
     - 43.04
     - 2.43
     - clean
     - 1 device, 4 ports match
   * - size_guard_ring_pmos
     -
     - 49.82
     - 3.82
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
     - 0.0067
     - 0.0068
     - 0.0068
     - 0.0066
   * - mirror_ratio (%)
     - ±2
     - 0.050
     - 0.045
     - 0.058
     - 0.044
   * - quad_balance (%)
     - at most 1
     - 0.028
     - 0.029
     - 0.014
     - 0.006
   * - mim_ratio (%)
     - ±0.5
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - mim_coupling (%)
     - at most 1
     - 0.326
     - 0.297
     - 0.297
     - 0.361

The pair figure is the NMOS pair's at every corner. The PMOS pair reads −0.0047 µV, −0.0050 µV, −0.0046 µV and
−0.0041 µV. With the planted wiring faults the rows read 8899 µV to 9124 µV (pair), −12.2 % to −15.4 % (mirror,
redrawn), 2.16 % to 5.93 % (quad), 1.64 % to 1.99 % (MiM ratio) and 4.15 % to 5.05 % (MiM coupling). The on-
resistance of ms1 in the quad bench is 107.2 Ω at tt, 207.2 Ω at ss_hot, 72.4 Ω at ff_cold and 79.9 Ω at ff_hot.
Both halves of the MiM array read 520.68 fF at tt, 571.50 fF at ss_hot, 571.24 fF at ff_cold and 470.08 fF at
ff_hot, the same to the last printed digit, because the extracted wiring of one half is the mirror image of the
other's, and the halves couple by 1.70 fF.
