# cusp-cells

cusp-cells generates matched analog primitives for the IHP SG13G2 130 nm process and builds a 2.45 GHz
double-balanced Gilbert downconversion mixer from them. Each primitive is a pair of generators driven by one
parameter set: an Hdl21 schematic, netlisted to SPICE through ihp-hdl21, and a klayout.db layout that places the
kit's SG13_dev PCells and draws its own wiring.

| Primitive | State |
|---|---|
| common-centroid differential pair with dummies | generated, DRC and LVS clean, extracted |
| substrate guard ring (p+ on VSS, n+ in NWell on VDD) | generated, DRC and LVS clean, extracted |
| cascode-free current mirror | generated, DRC and LVS clean, extracted |
| LO switching quad | generated, DRC and LVS clean, extracted |
| MiM capacitor array | generated, DRC and LVS clean, extracted |
| Gilbert mixer | schematic and layout generated, DRC and LVS clean, every binding row but if_flatness met on the extracted layout at every corner, if_flatness listed in signoff/pending (SIGNOFF OPEN) |

The design is described in doc/primitives.rst and doc/mixer.rst, cell libraries of one's own in doc/library.rst,
and the plan's review findings in doc/design_review.rst.

## Views

| View | Where | Made by |
|---|---|---|
| SPICE netlist of every cell | build/spice/CELL.spice | `make spice` |
| GDS of every cell | build/gds/CELL.gds | `make gds` |
| balance testbenches of the primitives | build/benches/*.sp | `make benches` |
| LEF of gilbert_mixer | build/lef/gilbert_mixer.lef, committed as lef/gilbert_mixer.lef | `make lef` (Magic) |
| Verilog-A model of gilbert_mixer | models/gilbert_mixer.va and models/gilbert_mixer.sp, compiled to build/osdi/gilbert_mixer.osdi | `make osdi` (OpenVAF) |

The LEF is a CLASS BLOCK macro of 196.27 µm by 412.31 µm. Each pin is the labelled metal only, and every other
shape on every layer is an obstruction, so a router reaches a pin only where the LEF leaves it open.

| Pin | Layer | Direction | Use |
|---|---|---|---|
| rfp, rfn, lop, lon | Metal5 | INPUT | SIGNAL |
| en | Metal2 | INPUT | SIGNAL |
| ifp, ifn | Metal3 | OUTPUT | SIGNAL |
| vdd | Metal2 and TopMetal2 | INOUT | POWER |
| vss | Metal2 and TopMetal2 | INOUT | GROUND |

The Metal2 shapes of vdd and vss lie inside the core under other metal. Each supply is connected from above on
its second shape, a 4 µm TopMetal2 strap across the bias block on the right. To place the mixer in a flow, read
lef/gilbert_mixer.lef after the kit's technology LEF and take the macro's layout from build/gds/gilbert_mixer.gds
when the GDS is streamed out. tests/test_lef_openroad.py reads both LEFs in OpenROAD, places the macro in a small
die and runs pin access, which must find an access point on every pin and one on TopMetal2 for each supply.
signoff/mixer.toml holds the LEF to the layout (signoff's lef check) and the committed copy equal to a fresh build
([[rebuilt]]).

The Verilog-A model gives the mixer's conversion gain with the IF pole of its loads, a cubic term for the
intercept, the output offset and common mode, the enable time constant, and the supply current enabled and in
power-down. Its parameters in models/gilbert_mixer.sp are fitted by models/fit.py to an extracted typical run,
which the file names, and `make model-fit` refits them. To use it in an ngspice deck, load the compiled model
before the netlist is read and include the subcircuit, which has the cell's ports:

    .control
    pre_osdi build/osdi/gilbert_mixer.osdi
    .endc
    .include models/gilbert_mixer.sp
    xmixer vdd vss en rfp rfn lop lon ifp ifn gilbert_mixer

tests/test_model.py runs the conversion, two-tone, enable and power-down benches on the model at tt and holds it
to the run's figures: gain within 1 dB, intercept within 2 dB, currents within 10 % and settling within 20 %. The
model has no RF or LO input capacitance, no noise, no corner dependence and no oxide figure, and the quad nets
that the enable and power-down benches probe (xp, xn, glp, gln) are stand-ins only.

## Use

On a fresh machine with the tools listed below, two commands do everything:

    make          # venv, every schematic and layout, then sign-off
    make test     # unit tests

The kit is taken from PDK_ROOT, or from /opt/pdk when PDK_ROOT is not set, and make checks its PCell library
before it makes the venv. Only one make runs at a time in a clone, and a second one stops at once with a message,
because it would rebuild the venv and the views under the first.

A cell of one's own comes from the public functions, for example
`cusp_cells.diff_pair(PairParams(device="nmos", finger_w=1.5, length=0.2, fingers_per_side=8))`, which returns a
cell with `write_spice(path)`, `write_gds(path)` and its `ports`; `current_mirror`, `lo_quad`, `mim_array` and
`guard_ring` work the same way (doc/primitives.rst, Generator interface). `make venv` installs the package into
.venv in editable form with its metadata (`.venv/bin/pip show cusp-cells`), so `.venv/bin/python` imports it from
any folder. An in-tree build backend (backend/editable.py) builds the install from the standard library alone,
with no package fetched for it.

`python -m cusp_cells.build VIEW [CELL ...] --out DIR` writes the views (spice, gds or benches) of the named cells,
or of every cell. A TOML file of one's own cells may stand among the names, and adds its cells. It checks every
name and every file, the output folder and the kit's PCell library before writing, and a cell that fails leaves no
file of that view behind. An output that would overwrite an input is refused.

`python -m cusp_cells.build library cells.toml --out build/cells` writes every view of the file's cells, a balance
testbench of each kind for them, and a sign-off configuration with its own limits, which
`signoff run build/cells/NAME.toml` judges (doc/library.rst). `make example` builds and signs off the worked
example of doc/library.rst, and CI runs it.

`make views` builds only the views: build/spice/CELL.spice and build/gds/CELL.gds for every cell, and the balance
testbenches of the primitives in build/benches.
`make check-guardring` runs the project's own guard-ring check on the built layouts, and `make check-coupling`
extracts the mixer and holds its LO-to-RF gate coupling to the layout's rule (doc/mixer.rst, Floorplan).
`make study-quad` runs
the quad's offset sensitivity study, `make study-mixer` the mixer's operating points and gain model,
`make study-crossings` the mixer's benches on its extracted layout and the primitives' balance benches on their
extracted cells at the corners that the specification leaves out, and
`make study-prelayout` the benches of revision B of the mixer (gilbert_mixer_b, schematic only) with a wiring
estimate taken from the primitives' extracted netlists (`PRELAYOUT_CELL=gilbert_mixer` runs revision A).
`benches/revision_b.py` holds revision B's own studies (coupling size, quad headroom, the preset and the tilt at the
largest IF load), and `benches/loop_gain.py --netlist NETLIST` the loop gain of its IF common-mode loop by double
injection.
`make picture` renders the layouts of diff_pair_n, mim_array and gilbert_mixer to doc/pictures/ with KLayout.
The studies are kept out of CI. After a sign-off run, `.venv/bin/python benches/sim_cost.py build/signoff/mixer`
gives the points and seconds of every bench run from ngspice's rusage, and
`.venv/bin/python benches/rail_resistance.py build/extracted/gilbert_mixer.spice` (after `signoff extract
signoff/mixer.toml gilbert_mixer`) the supply resistance from each pin to the devices on it. On the same netlist,
`benches/divider.py` probes the input divider at every corner, `benches/offset_seeds.py` draws the offset row's
samples from another seed range, and `benches/cost_study.py` runs the shortened two-tone, enable and power-down
benches against finer or longer runs of themselves. CI runs
`bash .ci/run`, which installs what is missing, runs the tests, builds every view, runs both checks of the
project's own and runs every sign-off configuration and the worked example whole.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off (`make signoff`, `make example`): the kit's DRC, Magic and Netgen LVS, parasitic extraction and the testbenches at every corner |
| Magic | writes the mixer's LEF in `make lef`, part of `make views`, and is called by `signoff` |
| OpenVAF | compiles the mixer's Verilog-A model for ngspice in `make osdi`, part of `make views` |
| KLayout, Netgen, ngspice | called by `signoff` |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | PCells, models, rule decks |
| Python 3.11 or 3.12 | the venv in .venv, with the packages pinned in requirements.txt |

The Makefile makes the venv from the first of python3.11, python3.12 and python3 on PATH that is Python 3.11 or
3.12, and stops with a message when there is none. hdl21 7.0.0 does not install on Python 3.13, and the studies
read TOML with tomllib, which came with 3.11. `make PYTHON=/path/to/python3.12 venv` picks another one, and
`make print-python` shows the choice.

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, and SIGNOFF FAIL means that something not listed failed. The configurations are
signoff/primitives.toml and signoff/mixer.toml, each of which includes its locked limits file, which is never
edited, and signoff/mixer_crossing.toml, which holds the mixer's two enable rows with the same limits at the
crossing ss_cold_wcs (ss, −40 °C, 1.08 V, resistors and capacitors at wcs). A configuration that the library view
writes includes a limits file generated from the primitives' locked one.

signoff prints a line when it starts and then a line for each check group as the group ends, so the mixer's
sign-off is silent for long stretches. In the clean-clone CI run ci-22 on two cores its spec group, the benches at
every corner with the offset samples, ran for 36 minutes and its faults for 15 more without a line of output, and
in ci-21, on a busier machine, for 41 and 17 minutes (Gilbert mixer, Simulation cost). Progress can be followed in
build/signoff/mixer/, which each run empties when it starts. CI runs the mixer's sign-off in the background and
prints its lines when it ends (build/ci/mixer.out). Every run of a bench gets a folder
spec/BENCH/CORNER/ (CORNER_sample_N for a mismatch sample) that holds the deck run.sp and cells.spice when the run
is set up, ngspice's log run.log once it starts, and the waveforms BENCH.dat and the post script's figures in
post.log when it has ended. Each fault gets faults/FAULT/ with the log of each step. spec/table.md and
spec/values.csv are written when the spec group ends, and report.json when the run ends.

## Known upstream defect

ihp-hdl21 7.0.0 selects no MOS device unless the family is given, and selects no capacitor unless the model is
named. The generators therefore pass `family=h.MosFamily.CORE` to every `h.Mos` and `model="cap_cmim"` to every
MiM capacitor.
