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
     - partly: the enable bench at every corner on the schematic, 111 ns to 130 ns, and 92 ns to 148 ns at the
       crossings. Open: the extracted mixer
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
     - The fault halves one switch's fingers, sized from a sensitivity run of the quad. The design is not changed
       to make the fault show.
     - partly: the quad sensitivity run at every corner (Primitives, Offset sensitivity). Open: the
       quad_asymmetric fault with fails = "spec:offset", sized on the mixer
   * - R4
     - Mixer benches need 41 to 82 minutes on 2 cores against 60 minutes for all of CI.
     - serious
     - Short conversion and two-tone windows, fewer and wider fingers (the pair test cells use 4 µm and 3 µm
       fingers), and the cost per time point measured on the first extracted mixer.
     - partly: .ci/run prints the time of every step and of the whole run, and the mixer's design notes give
       the cost per point of the conversion and two-tone benches on the schematic. Open: the cost on the
       extracted netlist
   * - R5
     - The hand model of the gain predicts 18.3 dB where the FFT gives 13.0 dB, so any tolerance wide enough for
       the design also passes a factor of 2 error in the gain script.
     - serious
     - The gain script is checked against a behavioural multiplier of known gain and against ngspice ``fourier``
       on the same waveform, within 0.1 dB. The hand model stays in the design notes and gates nothing.
     - tests/test_measure_mixer.py: an ideal multiplier of conversion gain 2 through the conversion bench, its
       IF amplitude against ngspice ``fourier`` within 0.1 dB, and a cubic of known intercept through the
       two-tone bench. The hand model is in the mixer's design notes, within 1.5 dB at three corners and 2.3 dB
       off at ss_hot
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
     - partly: the crossings of the mixer schematic (mixer design notes, Crossings) met every row, so no
       crossing row is listed. Open: the extracted mixer
   * - M3
     - The supply current peaks at ss, 85 °C and 1.32 V, which was neither a corner nor a crossing.
     - minor
     - Added to the crossings, and the bias ratio is bounded there.
     - the crossing run on the schematic: 2.62 mA at ss, 85 °C, 1.32 V, and 2.83 mA at ff, 85 °C, 1.32 V with
       bcs resistors, the highest of all. Open: the extracted mixer
   * - M4
     - The bias mirror's diode runs at a higher VDS than the transconductor, so the switches carry 0.11 mA to
       0.17 mA instead of 0.35 mA.
     - minor
     - The NMOS mirror takes its reference at the transconductor's VDS, or a common-mode loop sets the bleeding
       current.
     - the NMOS bias diode mnr is held at the transconductor's VDS by a switch replica, and the bleeding
       current is set by a replica loop. Operating-point table at every corner in the mixer's design notes
       (schematic). Open: the crossing run
   * - M5
     - The quad source-node capacitance of about 140 fF costs 2.5 dB to 3.8 dB of gain.
     - minor
     - Included in the gain budget.
     - partly: the quad-node division in the mixer's gain model, and the conversion bench on the schematic.
       Open: the conversion bench on the extracted mixer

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
     - the oxide_stress row reads 0.38 V to 0.39 V on the schematic at every corner. Open: the extracted
       mixer
   * - S3
     - The mixer's extraction mode was not set, so with capacitance alone 5 Ω of VSS wiring could take a quarter
       or more of the switch current unseen, and a late change to rc would upset the CI budget.
     - minor
     - signoff/mixer.toml extracts gilbert_mixer with ``parasitics = "rc"`` from its first layout, and the CI
       budget is taken from the time per point measured on that netlist.
     - configuration in place. Open: the measured time per point
