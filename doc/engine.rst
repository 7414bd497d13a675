Equation engine
===============

The engine synthesises the NGD phase shifter from four targets: the phase phi0 at f0, the centre frequency f0, the band f_low to f_high and the impedance level R0. ``andros synth`` runs it on the ``[shifter]`` section of a design file, and ``andros threesource`` checks it with ideal elements against two independent simulations and the paper's closed form.

Networks
--------

A network is a ladder of series and shunt impedances. sympy multiplies the ABCD matrices of the sections, forms the S-matrix between R0 ports and differentiates S21 in omega, so the group delay GD = -d(arg S21)/d(omega) = -Im(S21'/S21) is exact. The shifter is the cascade of an NGD cell, a PGD cell and a second NGD cell (the NGD phase shifter paper, section III). The sign of phi0 selects one of two forms.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Form
     - Ladder
     - Use
   * - pi (phi0 < 0)
     - shunt RN-CN-LN, shunt CP, series LP, shunt CP, shunt RN-CN-LN
     - the paper's own form (sections IV and V), -90 degrees, for the check against the paper
   * - tee (phi0 > 0)
     - shunt RN-CN-LN, series CS, shunt LT, series CS, shunt RN-CN-LN
     - the block's form, +90 degrees, with every inductor grounded

Each NGD branch is R, C and L in series from the signal node, so its inductor is grounded. The tee is the low-pass to high-pass transform of the dual of the CLC pi, which keeps the group delay and mirrors the phase, so CS = 1/(omega0^2 R0^2 CP) and LT = R0^2/(omega0^2 LP).

Synthesis
---------

Every element follows from R0, omega0 and the reflection parameter A through the paper's closed form (section V, equations 56, 57 and 66 to 68). The cells are not matched to each other, so the cascade has zero group delay at f0 only for one A, which the engine solves for. Two cases are distinguished.

* With ideal elements and phi0 = +/-90 degrees, the phase at f0 is exactly +/-90 degrees for every A, because every ABCD term of the cascade is imaginary at resonance. The engine brackets the root of GD(f0) = 0 on a grid of A from -40 to -0.5 dB and refines it in mpmath at 30 digits.
* With a gyrator model, or with a phase offset, one unknown cannot meet two conditions (design review D3). The engine then scales the PGD inductor by a factor x and solves phase and group delay at f0 jointly for A and x. For each A on the grid it finds the x from 0.1 to 10 nearest 1 that gives the phase, brackets the zero of the group delay in A and polishes both in mpmath.

Where several roots exist, the engine keeps the one with the least loss among those that meet every condition below.

The gyrator model of ``[shifter.inductor]`` applies to every inductor. The series loss is set as q_series = omega0 L/Rs, the parallel loss as q_parallel = Rp/(omega0 L), the port capacitance as c_port and the loop delay as tau, so the inductor is ((jwL + Rs) exp(jw tau)) in parallel with Rp and c_port. An absent field is lossless. Note that only A and x are solved for, so with port capacitance the NGD branches no longer resonate at f0 (their C is not retuned).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Field of ``[shifter]``
     - Meaning
   * - phi0_deg
     - phase of the shifter at f0; its sign selects the form
   * - offset_deg
     - the I arm's own phase at f0, added to phi0 so that the I/Q phase is phi0 (design review D11); 0 if absent
   * - flatness_max_deg
     - largest phase change over the band that the design accepts; no limit if absent
   * - s21_min_db, rl_min_db
     - least \|S21\| at f0 and least return loss over the band that the design accepts; no limit if absent
   * - inductor
     - the gyrator model (q_series, q_parallel, c_port, tau)

The design file's ``[conditions]`` gives f0, f_low, f_high and r0.

Refused targets
---------------

A target that the network cannot reach stops the tool with the condition that failed, and nothing is written. ``andros synth`` writes its outputs only after every one of them is rendered, and refuses before replacing any of them when one of their paths exists and is not a file.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Message starts with
   * - phi0 outside -180 to +180 degrees, or phi0 plus offset outside the form's half-plane
     - phi0 = ... is outside, or phase target ... leaves the ... form's range
   * - no PGD inductor from 0.1 to 10 times its closed form gives the phase at any A
     - phase target ... has no root
   * - the group delay at f0 has no zero with the phase met
     - no solution with ideal elements (or with this gyrator model): the group delay at f0 has no zero
   * - the gyrator model has Re Z below zero in the band (loop delay beyond the series loss)
     - no solution with this gyrator model: its Re Z is negative
   * - the NGD cell's group delay is zero or positive somewhere in the band
     - band ... is wider than the network can hold: the NGD cell's group delay
   * - the phase moves more than flatness_max_deg over the band
     - band ... is wider than the network can hold: the phase moves by
   * - \|S21\| at f0 below s21_min_db, or the return loss below rl_min_db in the band
     - \|S21\| at f0 is ..., or the return loss falls to ...
   * - numbers that overflow double precision
     - the targets overflow the engine's arithmetic
   * - phi0 = 0, a band without f0, a missing field or section, a garbled file, a kit other than sky130
     - the field, section or file that is wrong

The edges of the NGD cell's band have a closed form. The branch's delay changes sign where its reactance is +/-sqrt(R (R0 + 2R)/2), which ``tests/test_engine.py`` compares with the engine at the paper's targets (1.4761 and 2.4457 GHz). The copy of the paper garbles its own band equations (section V, equations 70 to 73), so they are not used.

Outputs
-------

``andros synth DESIGN --out FOLDER`` prints the element values, A, the PGD scale x, \|S21\| and the return loss at f0, the worst return loss over the band, the flatness of phase and \|S21\| over the band, and the group delay of the shifter and of each cell alone at f_low, f0 and f_high. It writes these files, all generated and not committed.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - shifter.s2p
     - Touchstone file of the shifter as synthesised, with the gyrator model where one is given, from 0.75 f0 to 1.25 f0 between R0 ports
   * - shifter.svg
     - phase and group delay of S21, and \|S21\|, against frequency, with the group delay of each cell alone and the band shaded
   * - shifter_ideal.spice
     - the topology description with the synthesised values and ideal elements
   * - synth.json
     - the same figures as the printout

``make`` runs ``andros synth design/quadgen.toml`` into ``build/synth``.

Three-source check
------------------

``andros threesource`` (and ``make threesource``) synthesises a design with ideal elements and evaluates the whole shifter, the NGD branch alone and the PGD cell alone in three ways. The first is the engine's sympy expressions. The second is a scikit-rf ABCD cascade and the third an ngspice AC run between R0 ports. Both are built by ``andros/sources.py`` from the topology description ``andros/templates/shifter_ideal.spice.j2`` and the element values in it, never from the engine's ladder, so a role swapped in the engine shows as a disagreement (design review D6). ngspice computes its own group delay (-deriv(cph(v(out)))/(2 pi)), and scikit-rf uses its own ``group_delay``, so the engine's analytic derivative is compared with two numerical ones. On a uniform sweep both reduce to the same central difference.

The element values are the engine's, so an error in them is shared by all three sources. The check therefore also holds each cell alone at f0 to the paper's closed form in A, coded apart from the engine: the NGD branch to \|S11\| = A, \|S21\| = 1 - A and a group delay of -sqrt(1 + A)/(2 omega0 (1 - A)^1.5) (equations 60, 63, 66, 67 and 69), and the PGD cell, where x = 1, to \|S11\| = A, \|S21\| = sqrt(1 - A^2) and 2 sqrt(1 - A^2)/omega0 (equations 52, 53 and 55). The tee's PGD cell is the dual of the pi's and has the same figures at f0.

The sweep step is the largest that divides both f0 - f_low and f_high - f0 and is no coarser than about f0/1900 (1 MHz at 1.9 GHz), with 10 steps beyond each band edge, so that f_low, f0 and f_high are sweep points with central differences. A band whose two halves have no such common step is refused. The check takes ideal elements only, so the lossy synthesis is compared with ngspice and scikit-rf by ``tests/test_engine.py::test_lossy_solve_against_a_second_simulation``, which draws each series loss as a resistor.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Condition, for every pair of sources and every network
     - Limit
   * - phase of S21 over the band
     - within 0.1 degree
   * - \|S21\| over the band
     - within 0.01 dB
   * - S11 over the band
     - within 1e-4
   * - signed group delay at f_low, f0 and f_high
     - within 0.05 ps at 1.9 GHz (9.5e-5 of a period)
   * - group delay of the shifter at f0, each source
     - within 0.01 ps of zero at 1.9 GHz (1.9e-5 of a period)
   * - \|S11\|, \|S21\| and group delay of each cell alone at f0, each source
     - within 1e-6 and 0.05 ps of the paper's closed form
   * - phase of the shifter at f0, each source
     - within 0.1 degree of the target
   * - group delay of the NGD branch alone at f0, each source
     - negative
   * - group delay of the PGD cell alone at f0, each source
     - positive

The paper's own figures (-90 +/- 0.4 degrees and -6 +/- 1 dB) are printed beside the result and are not a pass condition. A failed condition prints a line starting with ``three-source check FAILED``. The command exits with 1 when a comparison fails and with 2 when a design could not be checked at all (a refused target, a missing tool or file).

Results at the paper's targets
------------------------------

The targets are the paper's (f0 = 1.9 GHz, band 1.85 to 1.95 GHz, R0 = 50 ohm) in ``tests/cases/paper_pi.toml`` and ``tests/cases/paper_tee.toml``. The figures are those that ``make threesource`` printed in the CI run named in the README's status.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - pi form
     - tee form
   * - A
     - -15.657 dB
     - -10.666 dB
   * - phase at f0
     - -90.000 degrees
     - +90.000 degrees
   * - \|S21\| at f0
     - -3.931 dB
     - -5.631 dB
   * - return loss at f0, worst over the band
     - 26.42 dB, 23.87 dB
     - 10.67 dB, 10.25 dB
   * - phase flatness over the band
     - 0.067 degree
     - 0.188 degree
   * - \|S21\| flatness over the band
     - 0.212 dB
     - 0.136 dB
   * - group delay at f_low, f0, f_high
     - +5.77, 0.00, +5.40 ps
     - +22.88, 0.00, -11.47 ps
   * - NGD branch alone at f0
     - -59.23 ps
     - -80.09 ps
   * - PGD cell alone at f0
     - +165.24 ps
     - +160.18 ps
   * - largest difference between two sources, phase and signed group delay
     - 1.4e-11 degree, 0.00076 ps
     - 1.1e-11 degree, 0.00086 ps

The figures reproduce the plan's first numerical pass. The NGD branch's -59.23 ps equals -2 R0 L/(R (R0 + 2R)) (equation 63), and the PGD cell's +165.24 ps equals 2 sqrt(1 - A^2)/omega0 (equation 55), both to 1e-9 in ``tests/test_engine.py``. The pi form's \|S21\| of -3.93 dB is above the paper's -6 +/- 1 dB. The copy of the paper lacks sections VI and VII, so the source of that difference (the layout's losses, or another choice of A) cannot be read from it.

Gyrator loss
------------

With series loss in every inductor, the root of GD(f0) = 0 alone leaves the tee at 91.164 degrees for Q = 10 and 91.100 degrees for Q = 5, and the joint solve meets 90 degrees with zero group delay at both, by scaling the tee inductor by 1.022. ``tests/test_engine.py::test_lossy_gyrators_need_the_joint_solve`` holds these figures. Design review D3 found 92.07 degrees at Q = 10 and no root at Q = 5 with its own loss model, which is not stated, so its figures are not reproduced here. In this model the joint solve fails at a series Q of 0.7, at 100 fF of port capacitance on every inductor at R0 = 400 ohm, and at any loop delay that turns Re Z negative (10.98 ps at a series Q of 7.2, the limit at 1.95 GHz). At a series Q of 1 a root exists with x = 0.18, \|S21\| = -21.8 dB and 1.4 dB of return loss, which only s21_min_db and rl_min_db refuse (``test_lossy_root_that_only_the_loss_floors_refuse``).

Block design
------------

``design/quadgen.toml`` asks for the tee at +90 degrees, R0 = 400 ohm and a flatness of at most 1 degree, with the extracted gyrator's Q of 7.2 at tt as series loss. ``andros synth design/quadgen.toml``, which ``make`` ran in the same CI run, gives A = -7.89 dB, x = 1.025, RN = 296.2 ohm, CN = 177.6 fF, LN = 39.52 nH, CS = 321.1 fF and LT = 22.40 nH, with \|S21\| = -8.04 dB and a return loss of 8.08 dB worst over the band. With that loss the shifter misses the stretch rows s21 (-6 dB) and return_loss (10 dB), which are measured on the laid-out shifter and stay pending. The offset is 0 until the buffer's input capacitance, which sets the I arm's phase, is known. The gyrator cells are sized for these LN and LT (``doc/gyrator.rst``).
