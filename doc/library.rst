Cell libraries of one's own
===========================

A block that needs its own pairs, mirrors and rings describes them in one TOML file, a ``[[cell]]`` table for
each cell with its primitive and its parameters. One command builds every view of those cells, a balance
testbench of each kind for them, and a sign-off configuration with its own limits file, so the cells are signed off
without touching the project's configurations:

.. code-block:: sh

   .venv/bin/python -m cusp_cells.build library cells.toml --out build/cells
   signoff run build/cells/NAME.toml

Both commands run from the same folder, because the configuration's paths are relative to it. The output folder
must lie inside that folder when the file holds a MOS cell (Guard-ring check). The first command prints every file
that it writes.

.. list-table:: What the library view writes under the output folder
   :header-rows: 1

   * - File
     - Contents
   * - spice/CELL.spice, gds/CELL.gds
     - both views of every cell, as ``cell.write_spice`` and ``cell.write_gds`` write them (Primitives, Generator
       interface)
   * - benches/pair.sp, mirror.sp, quad.sp, mimarray.sp
     - one balance testbench of each kind that the file holds, with every cell of that kind in it
   * - NAME.limits.toml
     - the project's primitive corners, and a balance row for each cell that has a testbench
   * - NAME.toml
     - the sign-off configuration: DRC, LVS and extraction of every cell, the testbenches with their post scripts,
       and the guard-ring check of every cell that holds MOS devices

NAME is the file's ``name``, or the file's name without ``.toml``. Every name, size and file is checked before the
first view is written. The configuration and its limits are written last, and an older pair of them is removed
when the build starts, so a build that fails never leaves a configuration behind that would judge views of other
sources.

File format
-----------

Each ``[[cell]]`` table holds ``primitive``, an optional ``name`` and the fields of the primitive's parameter
object, with the same names, units and limits as in Python (Primitives, Generator interface). Without a name the
cell is named from its sizes. A name is lower-case letters, digits and ``_``, starting with a letter, because it
becomes a SPICE subcircuit and the prefix of every node in the testbenches.

.. list-table::
   :header-rows: 1

   * - primitive
     - Parameter fields
     - Other keys
   * - ``diff_pair``
     - device, finger_w, length, fingers_per_side, dummies_per_end
     - ring, tail_current
   * - ``current_mirror``
     - device, finger_w, length, ratios, dummies_per_end, unit_fingers
     - ring, reference_current
   * - ``lo_quad``
     - finger_w, length, fingers_per_switch, dummies_per_end
     - ring
   * - ``mim_array``
     - unit_side, rows, columns, assignment, dummy_rings
     -
   * - ``guard_ring``
     - device, finger_w, length, fingers (the device that the ring encloses)
     - ring

``ring`` is an inline table of ``kind``, ``width`` and ``contact_rows``. Its kind follows the device when it is left
out, and a ring of the other kind is refused. ``assignment`` is a list of rows, each a list of group names or
``"."`` for a dummy. ``tail_current`` and ``reference_current``, in amperes, set the testbench current of a pair or
a mirror (below). An unknown key, a field of the wrong type, a size outside the kit's or the generator's range, a
name used twice, and a name that a project cell of other parameters holds are each refused with the file, the cell's
number and name, and the reason. A file that holds only rings gives views but no configuration, because a sign-off
configuration needs at least one row.

Guard rings
-----------

Every primitive but the MiM array is drawn inside a guard ring of its own, a p ring on vss around NMOS devices and
an n ring on vdd around PMOS devices (Primitives, Guard ring), so a pair, mirror or quad needs no ring added. The
``ring`` key of a cell's table sets the ring's width and contact rows, and so does the ``ring=`` argument of each
primitive's function in Python:

.. code-block:: python

   from cusp_cells import PairParams, RingParams, diff_pair

   pair = diff_pair(PairParams(device="nmos", finger_w=1.5, length=0.2, fingers_per_side=8),
                    ring=RingParams(kind="p", width=2.0, contact_rows=3))

The public ``guard_ring`` function is the project's guard-ring test cell, one probe device (``ProbeParams``) in a
ring, and it takes ``ring=`` as well. It cannot enclose another cell. A ring round a cell of one's own is drawn by
``guard_ring(layout, ring, inner, name)`` of cusp_cells.layouts.guard_ring, which draws every primitive's ring. It
adds the ring to the layout as a cell named ``name``, with its inner edge on the box ``inner`` (a ``Rect`` in µm),
and returns a block whose ``ports`` give the Metal1 port of the ring's supply. The script below draws an NMOS from
the kit's PCell in place of a cell of one's own, places it and its ring in a top cell, labels vss there, and runs
the guard-ring check on the file it writes:

.. code-block:: python

   from cusp_cells import RingParams
   from cusp_cells.checks.guard_ring import check_file
   from cusp_cells.layouts.draw import drawn_bbox, label, new_layout, pcell, place
   from cusp_cells.layouts.guard_ring import guard_ring

   layout = new_layout()
   own = pcell(layout, "nmos", w=2.0, l=0.13, ng=2)
   top = layout.create_cell("own_ringed")
   place(top, own)

   inner = drawn_bbox(own).grown(0.8)
   ring = guard_ring(layout, RingParams(kind="p", width=2.0, contact_rows=3), inner, name="own_ringed_ring")
   place(top, ring.cell)
   label(top, "vss", *ring.ports["vss"])
   layout.write("own_ringed.gds")
   print(check_file("own_ringed.gds").summary())

It prints ``PASS own_ringed.gds: 1 NMOS region in a p ring tied to vss``. A cell from a GDS file of one's own is
read into the same layout with ``layout.read(path)`` and taken by name with ``layout.cell(name)``. The box must
clear the cell's devices by the kit's spacings, because the ring is drawn exactly on it. The example keeps the 0.8
µm margin of the project's test cell, and KLayout 0.30.8 found no error in its output with the kit's decks ihp-
sg13g2.drc and sg13g2_maximal.drc, in flat mode with the recommended rules, in a run outside CI on 2026-12-23 whose
script was not kept. Each ring needs a name of its own in the layout, and its supply label must be in the top cell,
where LVS and the guard-ring check look for it.

Worked example
--------------

The file below, doc/examples/lna_cells.toml, holds an NMOS pair of 8 fingers of 1.5 µm by 0.2 µm a side, a PMOS
mirror of ratios 1:3:1 and a guard ring of 2 µm with three contact rows around one NMOS finger:

.. literalinclude:: examples/lna_cells.toml
   :language: toml

``make example`` builds it into build/lna_cells and signs off the configuration that the build writes. CI runs it
after the primitives' sign-off (.ci/run), and the step fails unless the run ends in SIGNOFF PASS. The figures below
are from ``make example`` in the clean-clone CI run ci-21 at commit 2faa289 (2026-12-23), which ended in
SIGNOFF PASS.

.. list-table:: Worked example, extracted
   :header-rows: 1

   * - Row or figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ff_hot
   * - lna_pair_offset (µV)
     - −500 to 500
     - 0.00013
     - 0.00011
     - 0.00015
     - 0.00011
   * - lna_mirror_ratio (%)
     - −2 to 2
     - 0.0069
     - 0.0062
     - 0.0079
     - 0.0057

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Wiring (fF)
     - Extraction
   * - lna_pair
     - 266.9
     - 32.9
     - rc
   * - lna_mirror
     - 359.8
     - 36.2
     - rc
   * - lna_ring
     - 54.0
     - 0.65
     - c

The pair's offset is well under a nanovolt because its two halves are turned copies of each other (Primitives,
Differential pair). The offset and ratio testbenches see the drawn wiring and no device mismatch.

Testbenches
-----------

There is one generator for each kind of balance testbench (cusp_cells/benches.py), and the project's own run uses
it too: ``make benches`` writes build/benches/*.sp for diff_pair_n, diff_pair_p, current_mirror, lo_quad and
mim_array, which signoff/primitives.toml names. Each deck instantiates every cell of its kind by its ports, and each
node, source and data column carries the cell's name. The conditions are those of the project's benches
(Primitives, Balance benches), with the currents scaled as in the table below. Each deck also writes BENCH.drawn,
one line for each cell that gives its device and its drawn ratios or group sizes (``lna_mirror device=pmos ref=1
out1=3 out2=1``), and the post scripts in cusp_cells/measure take the ratios from that file. A missing or garbled
line, a ratio that is not a positive whole number, or a mirror whose groups are not ref, out1, out2 ... in order
fails the run.

.. list-table:: Testbench currents
   :header-rows: 1

   * - Bench
     - Current
     - Default
   * - pair
     - tail current
     - 1.8 mA for the NMOS and 1.1 mA for the PMOS pair of the mixer (64 µm by 0.13 µm a side), scaled by the
       side's W/L
   * - mirror
     - reference current
     - 11 µA for the mixer's bias mirror (reference 16 µm by 0.5 µm), scaled by the reference's W/L
   * - quad, mimarray
     - none
     - channel voltages and AC drive as in the project's benches

Each post script prints every cell's figures under the cell's name (``lna_pair_vos_uv``,
``lna_mirror_out1_error_pct``, ``lna_mirror_ratio_error_pct``) and the worst of all cells under the project's name
(``vos_uv``, ``ratio_error_pct``). A MiM array may hold more than two groups. Its ratio figure is each group's
capacitance against the first group's, taken against their drawn unit counts, and its coupling figure is the largest
capacitance from one group's top plate into another group's plates, against the driving group.

Limits
------

The generated limits file takes kind, kit and every corner from the project's primitive limits
(signoff/primitives.limits.toml) and adds a row for each cell that has a testbench, at the limit of the project's
row for that kind:

.. list-table::
   :header-rows: 1

   * - Cell kind
     - Row
     - Figure
     - Limit
   * - diff_pair
     - CELL_offset
     - pair.CELL_vos_uv
     - −500 µV to 500 µV
   * - current_mirror
     - CELL_ratio
     - mirror.CELL_ratio_error_pct
     - −2 % to 2 %
   * - lo_quad
     - CELL_balance
     - quad.CELL_ron_spread_pct
     - at most 1 %
   * - mim_array
     - CELL_ratio
     - mimarray.CELL_ratio_error_pct
     - −0.5 % to 0.5 %

A guard ring has no testbench, so it is judged by DRC, LVS, extraction and the guard-ring check. signoff's lock
check accepts a configuration that includes no locked limits and notes that its limits are its own.

Guard-ring check
----------------

Extraction cannot show a missing guard ring, so the configuration runs the project's guard-ring check (Primitives,
Guard-ring check) on the layout of every cell that holds MOS devices. As in the project's own configurations, it is
held by a fault, which for the worked example reads:

.. code-block:: toml

   [[fault]]
   name = "guard_ring_missing"
   build = ".venv/bin/python -m cusp_cells.faults build/lna_cells/gds/lna_pair.gds"
   command = ".venv/bin/python -m cusp_cells.checks.guard_ring build/lna_cells/gds/lna_pair.gds build/lna_cells/gds/lna_mirror.gds build/lna_cells/gds/lna_ring.gds"
   says = "guard ring missing"

signoff's faults check runs the command in a copy of the folder that signoff runs from, where it must pass. It runs
it again in another copy, after the build command has removed the ring of the first MOS cell there, and there it
must fail and print "guard ring missing". A built layout whose ring is missing, open, of the wrong type or not tied
to its supply therefore fails the faults check, and the run cannot end in SIGNOFF PASS. Both commands call the
installed package, so the folder needs neither the project's Makefile nor its tests.

A layout outside the copied folder would lose its ring for good, so the build refuses an output folder outside the
folder that it runs from when the file holds a MOS cell. A file of MiM arrays only gives no fault.
