Design review
=============

The findings below come from the design review of the architecture, held before design work against the
requirements alone, and from a second review of the plan and the specification. The table keeps what the project
does about each. A covering test or run marked open does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - Enable settling at ff_cold with 20 kΩ rhigh and 1 pF. The resistor reads 1.45 times typical at res wcs and
       −40 °C, and a gate error reaches the IF common mode multiplied by gm·RL, so 1 % needs about seven time
       constants. Study cores settled in 167 ns to 219 ns.
     - serious
     - The networks are budgeted with t = τ·ln(gm·RL·ΔVg/(0.01·V_IF)) at ff_cold. Bias resistors are 10 kΩ or
       less as drawn and fed from low-impedance points, or bypassed by EN-timed switches. The ff_cold corner
       takes cap wcs. The coupling capacitors are 0.52 pF, which the small gate capacitance allows.
     - the enable bench on the extracted mixer at every corner, 148.5 ns to 165.5 ns (CI run of 2026-12-23 at
       200aeff, after the start-up change of E1), against 122.5 ns to 141.5 ns on the schematic, and 116.1 ns to
       179.9 ns at the eight crossings (``make study-crossings``). The row is met; the 120 ns margin goal is
       missed at every corner
   * - R2
     - A settling figure taken from IF peaks resolves only half an IF period and depends on the IF phase at EN.
     - serious
     - The error at t is v(t) minus v(t + k·100 ns) in the last period, and the figure is the last instant at
       which it exceeds 1 %.
     - tests/test_measure_enable.py: single-pole stand-ins through the enable bench with the differential and
       the common mode last, and synthetic steps at a known instant in both orders
   * - R3
     - The quad_asymmetric fault with one finger fewer moves the mean offset by only 5 mV to 18 mV, so mean plus
       3σ stays inside ±30 mV.
     - serious
     - The fault draws one switch with one unit of four in both views, sized from a sensitivity run of the quad
       (33 mV to 38 mV for the quad alone). The design is not changed to make the fault show.
     - the quad sensitivity run at every corner (Primitives, Offset sensitivity), and the fault quad_asymmetric
       in signoff/mixer.toml, caught by spec:offset with both bounds outside ±30 mV at every corner (58.9 mV to
       175.3 mV, CI run of 2026-12-23 at 200aeff)
   * - R4
     - Mixer benches need 41 to 82 minutes on 2 cores against 60 minutes for all of CI.
     - serious
     - Short conversion and two-tone windows, fewer and wider fingers (the pair test cells use 4 µm and 3 µm
       fingers), and the cost per time point measured on the first extracted mixer. Later, both two-tone levels
       in one run at up to 20 ps and a 320 ns enable run.
     - benches/sim_cost.py on the mixer's sign-off in the clean-clone CI run at commit 200aeff on two cores:
       4,493 core seconds for the sign-off's own runs at 3.36 ms a point, and 3,405 s for all of CI. The same
       runs after the two-tone and enable changes, in ``signoff run signoff/mixer.toml`` of commit 095620c on
       eight quiet cores: 2,826 core seconds, 37 % fewer. The clean-clone CI run ci-21 at commit 2faa289, with the
       33 runs of the new rows of revision B, took 3,769 s on two cores while six other runs shared the machine,
       at 4.64 ms a point, and ci-22 at commit 7add833 took 3,328 s with nothing else of the project running
       (mixer notes, Simulation cost)
   * - R5
     - The hand model of the gain predicts 18.3 dB where the FFT gives 13.0 dB, so any tolerance wide enough for
       the design also passes a factor of 2 error in the gain script.
     - serious
     - The gain script is checked against a behavioural multiplier of known gain and against ngspice ``fourier``
       on the same waveform, within 0.1 dB. The hand model stays in the design notes and gates nothing.
     - tests/test_measure_mixer.py: an ideal multiplier of conversion gain 2 through the conversion bench, its
       IF amplitude against ngspice ``fourier`` within 0.1 dB, and a cubic of known intercept through the
       two-tone bench. The hand model is in the mixer's design notes, within 1.5 dB at three corners and 2.3 dB
       off at ss_hot. The fault bleeding_pair_deleted takes mb1 out of both views and is caught by the gain row
       alone (−1.10 dB at ss_hot, CI run of 2026-12-23 at 200aeff)
   * - M1
     - With capacitance-only extraction the pair, mirror and quad balance figures read zero for any wiring.
     - minor
     - The pair, mirror and quad test cells are extracted with ``parasitics = "rc"``, and each balance row has a
       planted unbalanced-wiring patch.
     - partly: diff_pair_n, diff_pair_p, current_mirror and lo_quad are extracted with rc in
       signoff/primitives.toml, and the faults pair_wiring_unbalanced, mirror_wiring_unbalanced,
       quad_wiring_unbalanced and mim_wiring_unbalanced fail their rows
   * - M2
     - A miss found at a crossing outside CI cannot stand as a sign-off row, because nothing fails under it.
     - minor
     - Such a miss is listed as crossing:CORNER:ROW with its figure and run, or the corner is added.
     - ``make study-crossings`` on the extracted mixer and the extracted primitives (mixer and primitive notes,
       Crossings). The first layout missed the settling limit at two crossings (211.0 ns and 209.8 ns), which the
       start-up change of E1 mended (175.4 ns and 179.9 ns). Every row is now met at every crossing, so no
       crossing row is listed
   * - M3
     - The supply current peaks at ss, 85 °C and 1.32 V, which was neither a corner nor a crossing.
     - minor
     - Added to the crossings, and the bias ratio is bounded there.
     - the crossing run on the extracted mixer: 2.55 mA at ss, 85 °C, 1.32 V, and 2.76 mA at ff, 85 °C, 1.32 V
       with bcs resistors, the highest of all, against the 3 mA limit (``make study-crossings``, 2026-12-23)
   * - M4
     - The bias mirror's diode runs at a higher VDS than the transconductor, so the switches carry 0.11 mA to
       0.17 mA instead of 0.35 mA.
     - minor
     - The NMOS mirror takes its reference at the transconductor's VDS, or a common-mode loop sets the bleeding
       current.
     - the NMOS bias diode mnr is held at the transconductor's VDS by a switch replica, and the bleeding
       current is set by a replica loop. Operating-point table at every corner in the mixer's design notes
       (schematic), and the crossing run on the extracted mixer, where gain and current hold at all eight
       crossings (12.54 dB to 14.35 dB, 1.43 mA to 2.76 mA)
   * - M5
     - The quad source-node capacitance of about 140 fF costs 2.5 dB to 3.8 dB of gain.
     - minor
     - Included in the gain budget.
     - the conversion bench on the extracted mixer (CI run of 2026-12-23 at 200aeff): 74 fF on each quad node
       and 12.39 dB to 14.07 dB, 2.0 dB to 2.3 dB under the schematic, and the quad-node division in the gain model

Second review
-------------

These cases came from reading the plan and the specification. None of them needed a simulation to show, and each
held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - S1
     - A reference that never starts, or settles in a low-current state, leaves the IF pins near VDD for the
       whole enable run. The error against the run's own last period is then near zero, so settle_ns reads about
       0 and passes, while every other bench starts from an enabled operating point.
     - serious
     - The enable bench runs the mixer a second time with en high from the operating point, and fails unless
       its final 10 MHz IF amplitude and IF common mode agree within 1 % with that run.
     - tests/test_measure_enable.py: a stand-in that never wakes after an en edge reads 0 ns of settling, and
       the bench fails it
   * - S2
     - In power-down at 1.32 V the IF pins and quad drains sit at VDD while the LO bias is pulled to VSS, so the
       LO swings each switch gate to about −0.4 V and the gate-to-drain voltage peaks near 1.7 V on 1.2 V
       devices.
     - serious
     - In power-down the LO bias is pulled to VDD. The transconductor is off and still blocks the current, and
       the switch gates stay within about 0.4 V of their channels. signoff/mixer.toml holds a figure
       powerdown.oxide_v of at most 1.32 V, the largest voltage across a quad switch's gate oxide in the
       power-down bench, as its own row oxide_stress.
     - the pull to VDD itself failed the kit's rating and was replaced (P10, P11). oxide_stress reads 0.90 V to
       1.05 V on the extracted mixer at every corner (clean-clone CI run ci-21 at commit 2faa289), 0.93 V to
       1.08 V on the schematic (``make study-prelayout`` at the same commit)
   * - S3
     - The mixer's extraction mode was not set, so with capacitance alone 5 Ω of VSS wiring could take a quarter
       or more of the switch current unseen, and a late change to rc would upset the CI budget.
     - minor
     - signoff/mixer.toml extracts gilbert_mixer with ``parasitics = "rc"`` from its first layout, and the CI
       budget is taken from the time per point measured on that netlist.
     - the mixer's sign-off extracts with rc; 3.7 ms a point measured on that netlist (mixer notes, Simulation
       cost)

Review of the schematic before the layout
-----------------------------------------

These cases came from a second simulation written apart from the project's benches, a review of the schematic
with a wiring estimate, a random draw of generator parameters and a run of the project as a new user would make
it. P10 came up while mending P5. The changes made for P2, P3 and P10 were then put to one reviewer who had only
the requirements, the plan and a description of the changes, and who worked cases through them on the
schematic (no Monte Carlo, no extracted netlist). P11 and P12 are that reviewer's findings.
The mixer's figures are in its design notes
(Wiring estimate, Transconductor headroom, Enable, Benches and Results), from the runs that they name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - P1
     - From the operating point the IF at ss_hot still carries about 50 µV of start-up transient at 50 ns to
       70 ns, as large as the third-order products, so the upper product read −92.1 dBV against −88.0 dBV settled
       and the reported 3.6 dB/dB rise was the transient. With tones 5 MHz apart both product bins are shared with
       even-order products, which a layout imbalance would leak to the IF.
     - serious
     - The two-tone bench waits 150 ns, then reads two 400 ns windows and fails unless each product agrees within
       0.5 dB between them and both sides rise 3 ± 0.5 dB/dB. The second tone is at 2.4525 GHz, so the products
       at 7.5 MHz and 15 MHz share no bin with a product of second or fourth order.
     - tests/test_measure_mixer.py: a cubic with a quickly decaying IF transient read at its hand value, one with
       a lasting transient rejected, and a source with second- and third-order terms read at its cubic's
       intercept. The twotone bench at every corner in CI, on the extracted mixer 2.96 dB/dB to 3.14 dB/dB with
       the windows within 0.13 dB of each other (CI run of 2026-12-23 at 200aeff)
   * - P2
     - The transconductor ran 14 mV to 63 mV above its saturation voltage at rest. With a wiring estimate the
       gain at ss_hot fell to 11.95 dB and the ff_cold products rose only 2.1 dB/dB to 2.4 dB/dB.
     - serious
     - The slope was the bench transient of P1: with the settled bench and the estimate the products rise
       2.87 dB/dB to 3.01 dB/dB. The pairs were widened to 4 µm fingers at the same current and the reference
       resistor lengthened from 22 µm to 23 µm. With the LO running the transconductor stays 0.10 V to 0.16 V above
       its saturation voltage over the whole LO cycle (42 mV to 90 mV at rest). The quad node was not raised,
       because at 1.08 V that costs the switches more gain than the transconductor wins.
     - ``make study-prelayout``: every row met at every corner with the project's estimate and with the review's,
       gain at ss_hot 13.25 dB and 13.19 dB. ``make study-mixer`` for the operating points. On the extracted
       mixer every row is met, gain at ss_hot 12.39 dB (CI run of 2026-12-23 at 200aeff)
   * - P3
     - The mimarray bench measured each half only into its own bottom plate, so the 21.4 fF between the two
       halves' top-plate buses, which lowers the RF input divider from 0.97 to about 0.88 with the estimate, was
       seen by no row.
     - serious
     - The bench measures the coupling from each half's top plate into the other half's plates, and the own row
       mim_coupling holds it to 1 % of a half. The coupling capacitors are drawn with their halves apart and a
       grounded shield between them, which the generator draws from the assignment. They couple by 1.70 fF.
     - signoff/primitives.toml: mim_coupling 0.30 % to 0.36 %, and the fault mim_coupling_interleaved reads
       4.15 % to 5.05 %
   * - P4
     - 1 fF from each LO gate net to its RF gate net moved the IF offset by −6.6 mV at ff_hot on the schematic, so
       about 2 fF on both sides used up the offset margin.
     - minor
     - The sensitivity is part of the prelayout study, and the layout section of the mixer's notes takes the rule
       that it gives.
     - ``make study-prelayout``, variants lo_rf_*: −3.5 mV to −4.5 mV for 1 fF on both sides with the estimate,
       0.00 mV for balanced coupling. In the layout no RF net crosses an LO net, and the extracted offset
       bounds lie within ±19.5 mV (CI run of 2026-12-23 at 200aeff)
   * - P5
     - oxide_stress held only \|VGS\| and \|VGD\|, although a gate above an off channel puts its voltage to the bulk
       across the oxide.
     - minor
     - The row holds the largest of \|VGS\|, \|VGD\| and, while VGS and VGD are both below 0.55 V, \|VGB\|, against
       1.32 V, the highest supply, which leaves 0.28 V to the kit's rating of 1.6 V.
     - tests/test_measure_powerdown.py: synthetic cases at each edge, stand-ins, and the schematic at ff_hot as
       drawn (meets the rating) and with the LO bias pulled to VDD or to VSS (both fail it, see P10)
   * - P6
     - After the LO starts the power-down current decays slowly, so the window from 100 ns reads 9 nA at tt
       against 5.25 nA at the operating point.
     - minor
     - None to the bench, because a window near 2 µs, where the current has nearly settled, would make the run
       more than 14 times longer. On the extracted netlist the figure reads 2.6 nA to 44.4 nA above that window,
       against a 2 µA limit, and the notes say so.
     - the power-down run stretched to 2 µs on the extracted netlist at every corner (``benches/cost_study.py
       powerdown``, mixer notes, Benches)
   * - P7
     - A guard-ring probe of 0.875 µm length put its origin halfway between grid points. The placement and a
       label edge rounded it apart, and DRC found a 5 nm Pin.e sliver. A probe of 3 fingers crashed.
     - minor
     - One snapping function rounds every coordinate, halves up, and a placement origin is snapped before any
       edge is taken from it. The probe takes its device, sizes and finger count, and joins its strips by net.
     - tests/test_snapping.py, and the cells size_guard_ring_long, size_guard_ring_fingers and
       size_guard_ring_pmos in signoff/primitives.toml, clean in DRC and LVS
   * - P8
     - diff_pair_p, the bleeding pair, was measured by no bench.
     - minor
     - The pair bench runs both pairs at their mixer currents, and pair.vos_uv is the larger offset of the two.
     - tests/test_measure_pair.py, and pair_offset in signoff/primitives.toml
   * - P9
     - .ci/run and the Makefile used whatever python3 came first on PATH, and Debian's 3.13 cannot install
       hdl21 7.0.0.
     - minor
     - The Makefile picks the first Python 3.11 or 3.12 on PATH and stops with a message where there is none.
     - .ci/run prints the interpreter it uses
   * - P10
     - With the LO running in power-down the quad's gates swung 0.39 V around VDD behind the bias resistors and
       peaked at 1.69 V against the bulk at 1.32 V, over the kit's 1.6 V, with the channel below threshold.
     - serious
     - At first PMOS switches clamped the gate nets to VDD in power-down (1.47 V), which P11 showed not to hold.
       The LO bias now rests at 0.55 V to 0.70 V between a long PMOS diode and two long NMOS diodes, switched in
       by en, which draw 9 nA to 66 nA.
     - oxide_stress on the extracted mixer, 0.90 V to 1.05 V (clean-clone CI run ci-21 at commit 2faa289), and
       tests/test_measure_powerdown.py with the LO bias pulled to VDD and to VSS (both fail the rating)
   * - P11
     - With the clamps of P10, the gates still rested at VDD when en rose, and the LO returned at full swing before
       the bias resistors had moved them. A gate reached 1.77 V to 1.81 V against the bulk for about 1 ns at
       ff_cold, ff_hot and ss at 85 °C and 1.32 V, and 1.70 V without the clamps. No row looked at the enable run.
     - serious
     - The rest level of P10, close to the operating bias, and an own row oxide_stress_enable that holds the
       oxide figure over the whole enable run.
     - oxide_stress_enable on the extracted mixer, 0.95 V to 1.16 V (clean-clone CI run ci-21 at commit 2faa289),
       and
       tests/test_measure_enable.py
   * - P12
     - With the wider transconductor of P2 the supply current at ff, 85 °C and 1.32 V with bcs resistors rose to
       2.93 mA, 74 µA under the 3 mA limit.
     - minor
     - The reference resistor was lengthened from 22 µm to 23 µm, which takes about 3 % off every current.
     - the crossing run of the schematic (mixer notes, Crossings). On the extracted mixer the supply current is
       at most 2.22 mA at the four corners (CI run of 2026-12-23 at 200aeff) and 2.76 mA at that crossing
       (``make study-crossings``)

Extracted layout
----------------

These cases came from the crossings of the extracted mixer, from probing the enable bench on the extracted
netlist, and from writing the mixer's faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - E1
     - The start-up's sense device msu_n (4 µm) sank less than its pull-up msu_p (0.5 µm by 8 µm) where n1 sits
       low, so sg stayed at 0.73 V at ff_cold and the kick msu stayed on in operation, raising the reference
       current. On the extracted layout sg carries 68 fF of wiring, the weak pull-up took 30 ns to 50 ns to
       start the reference at ss, −40 °C and 1.08 V, and the enable settling missed 200 ns at two crossings
       (211.0 ns and 209.8 ns).
     - serious
     - msu_n is 32 µm wide and msu_p 0.5 µm by 2 µm, so the sense device wins at every corner and the pull-up
       charges sg four times faster.
     - sg falls to 0.38 V at ff_cold with n1 at 0.36 V (probe of the enable bench, 2026-12-23). The enable
       settling is 148.5 ns to 165.5 ns at the corners (CI run of 2026-12-23 at 200aeff) and at most 179.9 ns
       at the crossings (``make study-crossings``)
   * - E2
     - The mixer's schematic generator reused its own name variable in the loop over the bias resistors, so
       every subcircuit made after that loop was named rbln_* instead of gilbert_mixer_*. Two mixers of other
       sizes would have shared subcircuit names.
     - minor
     - The loop has a name of its own.
     - tests/test_public_api.py: every subcircuit of the mixer's netlist carries the mixer's name
   * - E3
     - At ss, −40 °C, 1.08 V with both passives at wcs, enable settled in 219.2 ns.
     - minor
     - A 16 µm cmim from enb kicks the mirror's gate when en rises.
     - signoff/mixer_crossing.toml: 168.4 ns
   * - E4
     - The notes paired no LO level with the largest IF load; low LO with it reads 9.53 dB at ss_cold_wcs.
     - minor
     - The notes state which pairs hold, and that this one is not an operating condition.
     - signoff sim, conversion at ss_cold_wcs
   * - E5
     - With ss_cold_wcs a corner of the whole mixer sign-off, CI took 75 minutes.
     - minor
     - Only the enable rows run there (signoff/mixer_crossing.toml), quad_asymmetric simulates offset_tt, and other steps run beside the faults.
     - CI run ci-33: 3,660 s (61.0 minutes)

Review of revision B
--------------------

The plan's revision B (its five added rows and its design direction) was reviewed by reading and hand calculation
(V1 to V8), and a review of the first extracted layout under a receiver's conditions found the causes in the second
table. Revision B is a schematic so far (gilbert_mixer_b), so the covering runs are on the schematic with the wiring
estimate of its compact floorplan (mixer notes, Revision B), and the extracted layout is open for every row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - V1
     - The five rows as first drafted cost 2,300 core seconds, so CI on two cores would take 66 to 72 minutes.
     - serious
     - None yet in this revision. Revision B is not in signoff/mixer.toml, and its cost a point is measured on its
       extracted netlist with its layout.
     - open
   * - V2
     - A psrr of 40 dB cannot be met with the bleeding gates behind their resistors and coupled to RF pins that
       are ground at 10 MHz, and a loop slow enough to be stable does not help at 10 MHz.
     - serious
     - Confirmed. Gate resistors of 2.5 kΩ and a 1/8 replica leave 0.45 to 0.64 of the ripple on the bleeding
       gates' VSG and 2.3 to 3.7 times the ripple on the IF common mode. The analysis proposes a binding limit of
       at least 30 dB at tt over 10 samples, which the design meets with 4.4 dB to spare; the stretch row's 40 dB
       stays unmet.
     - ``make study-prelayout`` at commit 1d9810b: 34.37 dB to 48.70 dB over 10 samples at tt with the estimate;
       ``benches/revision_b.py ripple`` at commit 5849d83
   * - V3
     - Coupling capacitors twice as large double the charge that the slew-limited bias nodes move at enable, and a
       loop that pulls the IF common mode by 0.3 V after en takes about 220 ns of its own.
     - serious
     - An EN-timed boost (the reference kicked from VDD, nbias, m and the preset node pulled onto copies of their
       own devices) and a preset that sets the loop's output to its nominal correction before the loop starts.
     - ``make study-prelayout``: enable settling 69.7 ns to 114.9 ns with the estimate; ``benches/revision_b.py
       preset`` at commit 45421cf: the preset within 7.2 mV of the closed loop at every corner
   * - V4
     - With 5 pF a pin and 10 kΩ across the pins the output pole is 30 MHz to 33 MHz whatever the filter, so a
       flatness row at that load cannot be met.
     - serious
     - if_flatness is held at the bench's 1 pF load with a 0.69 pF filter; the tilt at the largest load is a
       datasheet figure.
     - ``make study-prelayout``: 0.11 dB to 0.21 dB with the estimate; ``benches/revision_b.py tilt`` at commit
       736a39f: 0.63 dB to 0.98 dB at 5 pF and 10 kΩ
   * - V5
     - A loop tuned to 45° at 1 pF keeps 33° to 36° at 5 pF, and a loop broken at an amplifier's output measures a
       different loop.
     - serious
     - The loop gain is taken by double injection at the correction device's gate, at both loads and every
       corner, and the compensation has a zero.
     - ``benches/loop_gain.py`` at commit 736a39f: 67.7° to 78.3° at 4.9 MHz to 5.2 MHz; tests/test_loop_gain.py
       against an ideal two-pole loop
   * - V6
     - A divider of 0.9 needs about 2.0 pF and 1.65 pF and lowers the pin-referred IIP3 by 2.2 dB.
     - minor
     - 1.34 pF and 1.21 pF for a divider of 0.855 to 0.883 by probe. The intercept at ff_cold is −2.58 dBm, under
       the −2 dBm margin goal, against the −5 dBm limit.
     - ``benches/revision_b.py front --twotone`` at commit 45421cf, three coupling sizes at every corner
   * - V7
     - psrr at tt misses ff_cold, about 2 dB worse.
     - minor
     - Confirmed at 4 dB: the worst of 10 samples at ff_cold is 30.3 dB. The proposed limit at tt holds there with
       0.3 dB.
     - ``signoff sim`` of the study's estimate configuration, ripple at ff_cold with 10 samples, at commit 736a39f
   * - V8
     - An area of 0.04 mm² needs about 70 % of the cell covered by instances.
     - minor
     - None in this revision, which has no layout.
     - open

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Case on revision A's extracted layout
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - Q2
     - Mismatch at ss_hot: gain 10.77 dB to 13.12 dB over 8 samples, mean less 3σ 9.96 dB; IF common mode 0.52 V
       to 0.68 V.
     - serious
     - An IF common-mode loop into m holds the IF common mode, and the larger divider raises the gain.
     - ``make study-prelayout``: gain_mismatch 14.35 dB with the estimate (30 samples at ss_hot)
   * - Q3
     - LO 3 dB above nominal at ss_hot: 10.69 dB, the quad node at 0.42 V and the switches with 0.12 V at the LO
       peak.
     - serious
     - The loop holds the IF common mode, the target is 30 mV higher (rcm 33 µm) and the quad node 30 mV lower
       (rx 16 µm).
     - ``make study-prelayout``: 15.17 dB with the estimate; ``benches/revision_b.py headroom`` at commit
       736a39f: 0.170 V at the LO peak
   * - Q3
     - IF load of 5 pF a pin and 10 kΩ across the pins at ss_hot: 10.73 dB.
     - serious
     - The larger divider and the filter; the output resistance is unchanged.
     - ``make study-prelayout``: 13.65 dB with the estimate
   * - Q3
     - RF at 2.445 GHz and 2.455 GHz: the IF pole near 28 MHz tilts the gain by 0.9 dB.
     - serious
     - cf of 0.69 pF a side, a pole near 80 MHz at the 1 pF load.
     - ``make study-prelayout``: if_flatness 0.11 dB to 0.21 dB with the estimate
   * - Q4
     - RF gate voltage over RF pin voltage 0.75 and 0.77 on the schematic, 0.70 and 0.74 extracted.
     - serious
     - Couplings of 1.34 pF and 1.21 pF.
     - ``benches/revision_b.py front``: 0.855 to 0.883 with the estimate
   * - Q4
     - 74 fF of extracted wiring on each quad node (1.0 dB) and long PMOS gate lanes (0.7 dB).
     - serious
     - The estimate of the compact floorplan routes xp and xn over 15 µm (1.1 fF) and the gate lanes over 25 µm.
       The pairs' and the quad's own cells still put 66 fF on each quad node, so the floorplan's 30 fF holds for
       the routes only, unless the pairs' drain wiring is redrawn.
     - ``make study-prelayout``: 68 fF on each quad node in the estimate; the layout is open
   * - ripple
     - 10 mV at 10 MHz on vdd at tt: 29 mV of IF common mode, 26 µV to 262 µV differential over 6 samples.
     - serious
     - See V2.
     - See V2
