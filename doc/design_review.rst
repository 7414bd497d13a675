Design review findings
======================

Findings D1 to D11 come from the design review of the plan of the quadrature generator, cases S1 to S3 from a second reading of the plan and the specification, D12 from a measurement on the first extracted gyrator, D13 to D17 from a review of the changed plan, D18 from the study of the shifter's passives at the locked corners, D19 to D27 from the review after the sizing study, and D28 from a run of the buffer at a crossing of the stated ranges. The table gives, for each finding, the case that fails, its severity, the fix in the design and the test or run that now covers it. A finding whose test is not built yet says so, and its part is on the pending list ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The I/Q phase at f0 is stationary in the common inductance scale, so an XOR of I and Q reads "above 90 degrees" at both ss and ff and drives one corner to the wrong end of the trim.
     - high
     - The detector compares the first NGD branch's inductor voltage with its input voltage, 90 degrees at resonance and monotonic in the scale.
     - The sizing study runs the detector's decision over all 16 codes at tt, ss and ff with the characterised ports, and it is monotonic at each (``doc/sizing.rst``, the run of ``.ci/run`` named in ``doc/sizing.rst``). With the gyrators' loss, the taps' load and the kit's passives at each corner the decision is 67.9 to 76.4 degrees at the needed code, not 90, so the study sets the threshold by the SAR's own rule (D24). ``tests/test_study.py::test_decision_is_ninety_degrees_at_resonance_and_odd_in_the_error`` holds the sign with ideal ports. The detector cell is built and its bench decides a lead one degree either side of the threshold (``doc/buffers.rst``); the cal bench is pending (``andros:calibration``).
   * - D2
     - Loop delay gives the gyrator a series resistance of about -omega^2 L tau, so Re Z can fall below zero and phase_f0 fails.
     - high
     - The gyrator has one internal pole (the pair's common source) and its non-inverting path is the nfet pair alone. The tool predicts Z(f) from a nodal model of every device with its whole capacitance matrix and the layout's wiring, and refuses Re Z <= 0 over the band at any corner, with or without the wiring.
     - Each gyrator cell's bench on the extracted cell prints the least Re Z from f_low to f_high at tt, ss and ff, and the rows ``gyrator_ngd_rez`` and ``gyrator_tee_rez`` need it above zero (the run of ``.ci/run`` named in ``doc/sizing.rst``). ``tests/test_gyrator_rules.py::test_rez_just_below_zero_fails`` is the case just below zero. The characterised Z(f) tables of both cells (``andros/tables/gyrator_*_z.csv``) are what the study evaluates the network with.
   * - D3
     - With lossy gyrators one unknown cannot meet both phase and group delay at f0; at Q = 5 there is no root.
     - high
     - The engine solves phase and group delay jointly for A and the PGD reactance and refuses a target without a solution.
     - ``tests/test_engine.py::test_lossy_gyrators_need_the_joint_solve`` at series Q = 10 and 5: the root of GD(f0) = 0 alone misses 90 degrees by more than 1 degree, and the joint solve meets 90 degrees with zero group delay. ``test_lossy_model_without_solution_fails`` refuses a model without a solution (series Q of 0.7, 100 fF port capacitance, negative Re Z), and ``test_loop_delay_just_past_negative_resistance_fails`` is the case just past the Re Z limit. With series loss the review's 92.07 degrees and its missing root at Q = 5 are not reproduced (``doc/engine.rst``).
   * - D4
     - At R0 = 50 ohm the gyrator bias is below its port signal current, so the output device cuts off.
     - high
     - R0 of about 400 ohm, and the output device biased at 1.5 times the peak inductor current or more at every corner's bias.
     - The sizing refuses an output current below 1.5 times the peak at any corner's bias, with ``tests/test_gyrator_rules.py::test_output_current_just_under_ratio_fails``, and ``tests/test_sizing.py`` checks both cells at every corner. The study's budget table gives 3.19 mA for the three gyrators at ss, 0.19 mA over the 3.0 mA line, which the buffers' line gives up (the run of ``.ci/run`` named in ``doc/sizing.rst``). The current row is not built yet (``quadgen:spec:current``).
   * - D5
     - A stacked grounded gyrator needs 1.88 V and does not bias on the filtered rail at ss.
     - high
     - Every stack of the gyrator holds one gate-source voltage and one saturation voltage (the pair's gate sits at the tail's saturation voltage plus one gate-source voltage). The gm/ID tables have drain and source-bulk axes, and the tool checks every saturation margin at ss with the rail filter's drop taken off.
     - ``tests/test_gmid.py::test_tables_match_direct_operating_point`` compares table points with body bias with direct ngspice operating points, and ``tests/test_gyrator_rules.py::test_stack_just_over_headroom_fails`` is the stack just over the ss headroom. At ss the least margin of either cell beyond the 50 mV saturation margin is 40 mV, in the tail (``andros size``, ``doc/sizing.rst``).
   * - D6
     - The three-source check cannot see a flipped group-delay sign.
     - medium
     - Signed group delay compared at the band edges and for each cell alone, with networks built from the topology.
     - ``andros threesource`` builds the scikit-rf and ngspice networks from the topology description ``andros/templates/shifter_ideal.spice.j2``. The fault entries gd_sign and role_swap in ``signoff/quadgen.toml`` are both caught by it. ``tests/test_threesource.py::test_flipped_delay_sign_of_the_engine_fails`` shows that the signed delays alone catch the flipped sign, and ``test_three_sources_agree`` runs both forms.
   * - D7
     - res_high_po cannot make legs of 50 to 60 ohm, and parallel short legs move by 30 % at the high corner.
     - medium
     - R0 of about 400 ohm, legs of about 200 ohm or more, a shorter leg refused.
     - ``andros/passives.py`` maps the shifter's resistors to res_high_po legs and refuses a leg under 200 ohm (``tests/test_passives.py``, a leg just below and just above). The corner values come from the kit's own parameters, held to an ngspice run in ``tests/fixtures/passives_ngspice.txt``. The study's table of passives gives each element at the kit's high and low corners (the run of ``.ci/run`` named in ``doc/sizing.rst``).
   * - D8
     - A faulted copy that reruns the code choice hides a halved transconductor.
     - medium
     - The typical code is committed in the design file and a faulted copy keeps it.
     - Not built yet (``andros:fault:half_gm_ngd``, ``andros:fault:half_gm_pgd``).
   * - D9
     - Four linear bits are too coarse over the raw corner span of the inductance.
     - high
     - Constant-gm bias on res_high_po and ratioed steps.
     - The study sets 16 ratioed steps of 5.00 % in bias over the characterised span of 0.779 to 1.469, which includes the MIM's corner (D18), one code inside each end, and gives the worst residual (+3.7 % on the NGD inductors and +4.1 % on the tee at tt) with the phase and imbalance it leaves (87.19 to 91.38 degrees over the band, at most 0.42 dB) (the run of ``.ci/run`` named in ``doc/sizing.rst``). The trim cell and the cal bench are pending (``andros:cell:trimdac``, ``quadgen:spec:phase_band_*``).
   * - D10
     - The CI run overruns 60 minutes.
     - medium
     - Calibration once in cal, agg at the predicted code, a short Monte Carlo form, and each bench's time recorded.
     - The CI log prints the time of the build, the tests and the sign-off run. The block's benches are not built yet.
   * - D11
     - The I arm's own lag is an offset that no trim code removes.
     - medium
     - The shifter's phase target includes the I arm's phase at f0.
     - The design file's ``offset_deg`` is added to phi0, and ``tests/test_engine.py::test_offset_of_the_i_arm_moves_the_target`` meets 88 and 91.5 degrees with zero group delay. The committed offset is 0 until the buffer's input capacitance is known, and the typ bench is not built (``quadgen:spec:phase_f0``).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D12
     - The first extracted gyrator compresses at the clock's own amplitude: its port phase moved from 47.0 degrees in AC to 29.3 degrees at 0.136 V, so the three inductors compress unequally.
     - high
     - The engine reports each port's amplitude, the cells are characterised by their describing function in their own branch, and the drive is set so that each inductance stays within 1 % at its predicted amplitude.
     - The rows ``gyrator_ngd_lin`` and ``gyrator_tee_lin`` give 0.54 % and 0.39 % at ff, the worst corner, and the characterisation tables give the change at every corner and drive (the run of ``.ci/run`` named in ``doc/sizing.rst``). ``tests/test_amplitudes.py`` holds an NGD amplitude to a hand calculation, and ``tests/test_characterise.py`` holds the describing function to the AC impedance at the smallest drive. The arms bench on the extracted shifter and reference arm at vin_pk keeps the transient's fundamental within 0.13 degree of AC at every corner, and the rows ``arms_tran`` and ``arms_edges`` hold it (``doc/shifter.rst``, the run of ``.ci/run`` on a clean clone of commit 56366cc).
   * - D13
     - A self-biased inverter buffer fed two exact quadrature sines gave 87.7/92.3 degrees at tt and 84.7/95.3 at ff, so phase_f0 fails with a perfect shifter.
     - high
     - A duty-cycle correction loop in each buffer and the phase at the midpoint of each output's own swing.
     - The buffer bench measures the duty at the midpoint of the output's own swing over half to twice the arm's amplitude at f_low, f0 and f_high. It gives 50.08 to 50.43 % at tt, 49.28 to 52.92 % at ss and 50.24 to 50.41 % at ff (``doc/buffers.rst``, the run of ``.ci/run`` on a clean clone of commit 42672fb). The row ``sibuf_duty`` is missed and pending.
   * - D14
     - The single output device makes second harmonic at 1.5 times its peak current, and strong inversion alone would not fit the current line.
     - high
     - Chosen in the sizing study: the drive is lowered by a divider common to both arms, and each cell keeps the output current that its inductance needs, 13.75 times its peak current. A complementary output stage was tried in the nodal model and left the NGD port past its self-resonance.
     - The characterisation in each cell's own branch gives 0.6 to 2.2 % second harmonic at the port at the drive from f_low to f_high, and the two-arm run gives 1.1 to 2.0 % on qa (the run of ``.ci/run`` named in ``doc/sizing.rst``).
   * - D15
     - A harmonic limit at the port through 400 ohm is the wrong place, and the second harmonic alone moves the Q edges in opposite directions.
     - medium
     - Each cell is characterised in its own branch, and the four-edge phase of the two arms at 50 % duty is held within 0.3 degree of the AC phase.
     - The study's two-arm run with the extracted gyrators gives differences of +0.003, -0.046 and +0.157 degree at tt, ss and ff (the run of ``.ci/run`` named in ``doc/sizing.rst``). ``tests/test_waveform.py`` shows that a second harmonic alone leaves the 50 % crossings on the fundamental's and that a third harmonic shifts both edges.
   * - D16
     - The current was budgeted at ss, but class-A buffers draw most at ff.
     - high
     - Every line of the budget is held at its own worst corner.
     - The study's budget table takes the gyrators at their worst corner, ss, from the characterised supply currents at each corner's code, and marks the other lines as the plan's estimates (the run of ``.ci/run`` named in ``doc/sizing.rst``).
   * - D17
     - Ripple moves the four-edge phase through the buffers' self-bias, and the filter alone would fill the area.
     - medium
     - The buffers' correction loop tracks the rail, and the filter is sized from the buffers' measured ripple sensitivity.
     - The ripple bench of two buffers behind the plan's filter gives 3.25 degrees at tt, 21.89 at ss with the loop unsettled and 2.58 at ff in ``signoff sim`` of ``sibuf_ripple`` on commit 3fb617a (``doc/buffers.rst``). The rail filter is not built (``andros:cell:railfilt``, ``quadgen:spec:ripple``).
   * - D18
     - A trim span set from the inductance alone (scales 0.80 to 1.43) leaves out the MIM's corner. At the locked ss corner the MIM is 13.8 % high, the detector's decision stays below its threshold at code 15, and the Q arm reads 86.75 degrees at f_high against the 87-degree band row of the arms.
     - high
     - Each inductor's target at a corner is the synthesised inductance times the synthesised capacitance over the kit's capacitance there, so the span covers 0.779 to 1.469 in steps of 5.00 %. The gyrators then draw 3.19 mA at ss, and the 0.19 mA over their line comes out of the buffers' line.
     - The study's trim and budget tables with the kit's passives at each locked corner (``doc/sizing.rst``), ``tests/test_study.py::test_passives_at_the_locked_corners``, and the arms bench at ss on the extracted shifter and reference arm (``doc/shifter.rst``).

Findings after the sizing study
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D19
     - At 6.5 mV a threshold change of 1 mV moves an edge by 9.1 degrees, and 100 mV of ripple on VDD swung a plain self-biased chain's rise-to-fall spacings by 122 to 366 degrees.
     - high
     - Buffers differential against a replica until the signal is large, no stage with more gain at 100 MHz than at f0, and an RC section of their own.
     - The squarer's eight resistor-loaded pairs are differential against a replica input behind matched coupling and AC-coupled stage to stage, and the buffer has its own 100 ohm section with 20 decoupling tiles (``doc/buffers.rst``). The ripple bench gives 3.25 degrees at tt, 21.89 at ss with the loop unsettled and 2.58 at ff, the rise-to-fall spacings moving (``signoff sim`` of ``sibuf_ripple`` on commit 3fb617a). The row ``sibuf_ripple`` is missed and pending.
   * - D20
     - The branch's inductor voltage leads its input by 77 to 82 degrees at resonance, not 90.
     - high
     - The XOR's duty is compared with the study's threshold, and the study shows the decision monotonic over 16 codes.
     - The study's decision table at tt, ss and ff, monotonic at each (``doc/sizing_tables.rst``), and the detector bench at the threshold (``doc/buffers.rst``). The cal bench is pending.
   * - D21
     - Shared bias nodes couple the gyrator ports.
     - high
     - Each gyrator's bias pins are driven from their own node.
     - Not built yet (``andros:cell:trimdac``, ``andros:cell:quadgen``).
   * - D22
     - The 200 ohm source alone gives about 1.3 ps rms of jitter at each output, and no bench measures it.
     - medium
     - A noise bench on the extracted arms and buffers.
     - ``benches/noise.sp`` prints each output's jitter and beside it the 200 ohm source alone over the chain's own noise bandwidth. At tt it gives 38.9 and 33.6 ps against 9.9 and 9.8 ps from the source alone (``doc/buffers.rst``, the run of ``.ci/run`` on a clean clone of commit 42672fb); the chain's own noise over its wide band dominates.
   * - D23
     - Characterisation fills the CI time before the block's benches exist.
     - medium
     - Every step's measured time is recorded.
     - Not built yet; the README's table of measured times comes with the whole block.
   * - D24
     - A bang-bang SAR settles on the largest code whose reading is below the threshold, so the study's 79.77 degrees settles ss one code low.
     - high
     - The threshold lies above each corner's reading at its needed code and below the reading one code higher.
     - ``andros study`` adds each corner's squarer skew to the readings, sets 75.33 degrees in the window of 74.80 to 75.87 degrees and computes codes 7, 14 and 1 by the SAR's rule over its decision table (``doc/sizing_tables.rst``). On the extracted shifter the same rule settles tt and ff one code higher (``doc/sizing.rst``). ``tests/test_sar.py`` runs the SAR over the study's committed decision table and skews at tt, ss and ff and settles each on its needed code, and a threshold just outside the window on either side settles one corner one code off. The window is 1.07 degrees wide (``doc/sizing.rst``).
   * - D25
     - DA and DL carry 10 and 13 mV, and a squarer's delay depends on its amplitude.
     - high
     - Identical squarers, DL tapped down by a capacitive divider, and the skew that stays folded into the threshold.
     - Both squarers sit behind taps of the kit's least MIM, L's with a MIM to ground, so that they see 4.5 and 4.2 mV, and each replica input behind a copy of its tap (``doc/buffers.rst``). The design file gives the skew at each corner, the study adds it to each reading, and the bench steps the lead about the threshold less it. The bench gives skews of -1.63, -1.55 and -1.73 degrees and decisions on the right side at tt, ss and ff (the run of ``.ci/run`` on a clean clone of commit 42672fb, ``doc/buffers.rst``).
   * - D26
     - Powering the detector down changes the load on the first NGD branch by about 0.9 degree of I/Q phase.
     - high
     - CAL powers down only the stages after each squarer's first.
     - The detector bench gives each input's admittance with CAL high from the transient and with CAL low from an AC run: at tt A's capacitance moves by 0.13 fF and L's by 0.07 fF, and the conductance by 7.2 and 4.0 uS (``doc/buffers.rst``, the run of ``.ci/run`` on a clean clone of commit 42672fb). The taps put 7.6 and 9.1 fF on A and L, against 29 fF on L before; the design file's ``[loads]`` carries them and the buffers' inputs into the sizing, the study and the arms benches, and the gyrators were characterised again with them (``doc/sizing.rst``).
   * - D27
     - 100 ohm and 0.1 nF sections give 16 dB, not 20, and two of them do not fit the buffers' area line.
     - medium
     - 200 ohm and 50 pF, 16 dB stated, the 80 mV drop in the headroom at ss.
     - ``sibuf`` holds 100 ohm of res_high_po and 20 tiles of gate and MIM capacitance on VDDB, about 10 dB at 100 MHz: each buffer draws about 0.85 mA, and 200 ohm dropped 0.17 V and left ss without a clock at half the arm's amplitude. The cell is 33,770 um2 with its squarer, over the buffers' area line (``doc/buffers.rst``).
   * - D28
     - At ss, -40 C and 1.62 V both squarers drop most edges.
     - high
     - Low-threshold pfets in the first two inverters.
     - Rows ``sibuf_squares_cold`` and ``detector_squares_cold`` (``doc/buffers.rst``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - State
   * - S1
     - The phase is taken on rising edges only, so a duty-cycle error of the buffers (45 % gives edge spacings of 90, 72, 90 and 108 degrees) passes every phase row although the half-rate CDR samples on both edges.
     - The typ and cal benches measure all four adjacent spacings of the I and Q edges. phase_min_deg and phase_max_deg are the least and greatest of them, and typ.phase_deg is the one furthest from 90 degrees.
     - Not built yet. The rule stands in the pending rows of the phase figures.
   * - S2
     - With its source and load resistors inside the cell ``shifter``, an S-parameter run between R0 ports sees each termination twice, so even a lossless network gives at most -6.02 dB against the -6 dB row. An ideal through between the internal series R0 and shunt R0 gives \|S21\| = 0.4 (-7.96 dB) by hand calculation, so the case holds.
     - The arms' source and load resistors are placed in ``quadgen``. The cell ``shifter`` holds only the two NGD branches and the CLC tee, and ``refarm`` only its attenuator.
     - Built. Both cells are drawn without terminations, and the sp bench measures the extracted shifter between ideal R0 ports at tt, ss and ff: -6.85 to -8.26 dB and 7.03 to 9.01 dB of return loss, both stretch rows missed for the gyrators' loss, not for the terminations (``doc/shifter.rst``, the run of ``.ci/run`` on a clean clone of commit 56366cc). The arms bench terminates both arms as ``quadgen`` will.
   * - S3
     - agg_dev_deg has no definition and the flip-flops' clock rate is not given, so a phase averaged over the window shows a 10 degree step of two cycles in 19 as about 1 degree.
     - agg_dev_deg is the largest change of the cycle-by-cycle I/Q phase against the same run before the flip-flops start. The flip-flops run from a clock that is not synchronous with f0, and the window covers several toggle edges.
     - Not built yet. The rule stands in the pending row of the aggressor bench.
