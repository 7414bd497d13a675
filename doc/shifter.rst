Shifter and reference arm
=========================

The shifter is the Q arm's network between its two R0 ports. The first NGD branch (RN1, CN1 and the gyrator XG1) runs from IN to ground, the CLC tee (CS1, the gyrator XGT and CS2) from IN to OUT, and the second NGD branch (RN3, CN3 and XG3) from OUT to ground. In each NGD branch the elements are ordered R, C, L from the signal node, so every inductor is a grounded gyrator. The reference arm ``refarm`` is the I arm, a matched resistive pi attenuator with the shifter's loss at f0. Neither cell holds its arm's source or load resistor. Those are placed in ``quadgen`` (second review S2), so that an S-parameter run between R0 ports sees the network alone.

``andros size`` writes both netlists, ``cells/shifter.spice`` and ``cells/refarm.spice``, from the synthesised tee and the design file. ``andros/passives.py`` maps each resistor to one leg of sky130_fd_pr__res_high_po and each capacitor to one sky130_fd_pr__cap_mim_m3_1, every side on a 10 nm grid, so that Magic's generators draw the size that the netlist gives. The figures below come from the run of ``.ci/run`` on a clean clone of commit 481ca3c (2026-12-21), unless another run is named.

Elements
--------

.. list-table::
   :header-rows: 1
   :widths: 14 20 30 16 20

   * - Element
     - Nodes
     - Device
     - Size, um
     - Value at tt
   * - RN1, RN3
     - IN, A1 and OUT, A3
     - sky130_fd_pr__res_high_po_5p73
     - 5.73 x 3.94
     - 295.9 ohm
   * - CN1, CN3
     - L1, A1 and L3, A3
     - sky130_fd_pr__cap_mim_m3_1
     - 9.27 x 9.27
     - 177.5 fF
   * - CS1, CS2
     - T, IN and T, OUT
     - sky130_fd_pr__cap_mim_m3_1
     - 12.52 x 12.52
     - 321.1 fF
   * - XG1, XG3
     - L1 and L3
     - ``gyrator_ngd``
     -
     - 39.52 nH
   * - XGT
     - T
     - ``gyrator_tee``
     -
     - 22.40 nH
   * - RP1, RP2
     - IN, VSS and OUT, VSS
     - sky130_fd_pr__res_high_po_2p85
     - 2.85 x 8.08
     - 1063.5 ohm
   * - RS
     - IN, OUT
     - sky130_fd_pr__res_high_po_2p85
     - 2.85 x 1.82
     - 350.5 ohm

The first node of each MIM is its top plate. The bottom plate (metal3) carries the larger parasitic to the substrate, so it faces IN, OUT or the resistor's node, and every top plate faces a gyrator port. The attenuator is matched to -6.87 dB, the loss that leaves the arms bench within 0.42 dB of equal amplitude at every corner with the buffers' and the detector's loads (``[refarm]`` in the design file, ``doc/sizing.rst``). Its legs are 2.85 um wide rather than the kit's widest, for the phase reason given under Two arms below.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Cell
     - Function
   * - IN, OUT
     - both
     - the arm's input and output, each to be fed and loaded through R0 in ``quadgen``
   * - L1
     - shifter
     - the first NGD inductor's node, for the detector's DL input (DA is IN)
   * - NB1, PB1, VR1
     - shifter
     - bias of XG1
   * - NBT, PBT, VRT
     - shifter
     - bias of XGT
   * - NB3, PB3, VR3
     - shifter
     - bias of XG3
   * - VDD
     - shifter
     - the filtered rail VDDF
   * - VSS
     - both
     - ground, and the resistors' body

Each gyrator has its own three bias pins. With the two NGD gyrators on one set of bias masters the arms read 82.8 degrees at tt in an earlier run of the sizing study (``doc/sizing.rst``), so the trim bias must drive each set separately, at the impedance that ``doc/gyrator.rst`` (Ports) requires.

Layout
------

Both cells are drawn in Magic Tcl by the tool, ``andros/layout/shifter.py`` and ``andros/layout/refarm.py`` beside the shared library ``andros/layout/library.py``, which also serves ``andros/layout/gyrator.py``. The shifter reads the gyrators' own GDS files and places them unchanged, so each gyrator keeps its guard rings and end dummies.

The shifter is 99.7 um by 41.9 um (4179 um2). The three gyrators stand in one row, XG1 at the left, XGT in the middle and XG3 mirrored at the right, with ground straps between their outer rings and a metal2 VDD rail above them. The passives lie above the rail: CN1 over XG1's port, then RN1, then CS1 and CS2 on either side of the centre line, and the mirror image at the right. Each gyrator port reaches its MIM's top plate through one via3 and a short metal4 line, and the tee's node T joins the top plates of CS1 and CS2. The layout is symmetric about the centre line except for XGT's own bias lines and the single T line. The bias pins leave on metal3 at the bottom edge, IN and OUT are labelled on metal3 between each resistor and its coupling capacitor, and L1 on metal4.

The reference arm is 19.0 um by 13.3 um (252 um2). Its shunt legs stand mirrored on either side, the series leg lies across between their upper heads, IN and OUT run on metal2 over the resistors' rings and VSS on metal1 below.

Signoff's DRC, LVS and extraction pass on both cells. The extraction adds 10.3 fF to each NGD port (L1, L3), 32.2 fF to T, 23.1 fF to IN and OUT and 15.5 fF to A1 and A3 beyond the gyrators' own wiring. Of these, 8.5 fF (L1 to A1) and 14.7 fF (T to IN and to OUT) are metal4 over metal3 inside each MIM's outline, about 4.5 % of each MIM on top of the MIM device itself. The kit's Magic technology orders the MIM's plate after metal4, so it does not screen that overlap, although the top plate lies between the two metals and is at metal4's potential. The sign-off runs keep this capacitance. The sp bench below shows what it costs.

Guard rings and dummies
-----------------------

``andros/layoutcheck.py``, run under ``$PYTHON_EXE`` with KLayout's Python module, reads a GDS flattened and takes the transistors (poly over diffusion) in rows. A row is the set of transistors whose diffusion overlaps in height inside one innermost closed tap ring. Each row must lie inside a closed ring of substrate tap (p tap outside the n-well), with gaps up to the kit's least tap spacing of 0.27 um bridged, and the outermost transistor at each end must have its gate and both diffusion sides on the net of the row's innermost ring. ``make test`` runs it on ``gyrator_ngd``, ``gyrator_tee`` and ``shifter``. On the shifter it finds nine rows, three in each gyrator, every ring closed and every dummy tied.

``tests/test_layoutcheck.py`` draws its cases with ``tests/cases/layoutcheck_cases.py`` into a temporary folder: a good nfet row and a good pfet row pass, as does a gap of 0.26 and one of 0.27 um, and a gap of 0.28 um, a missing ring, a missing dummy at either end, a dummy with its gate off the ring, a pfet row tied to the outer instead of the n-tap ring, a file with no transistor, a missing GDS and a garbled one all fail.

Benches
-------

``andros study`` writes both decks from the study's calibrated code at each corner (code 7 at tt, 14 at ss, 1 at ff), and the deck tells the corner from its supply. Each gyrator is biased from its own one-finger masters as in the characterisation, on a rail of vdd less the filter's 0.1 V. These sources are bench parts that stand in for the trim bias.

``benches/sp.sp`` runs two copies of the extracted shifter between ideal R0 ports, one driven at each port, from f_low to f_high in 21 points. It prints \|S21\| and its phase at f0, and the return loss of both ports, the worst over the band as rl_db.

``benches/arms.sp`` drives IN from an ideal sine at vin_pk. Each arm is fed from a divider whose Thevenin equivalent is the design's drive of 0.16 behind R0 and is loaded by R0, all on res_high_po as in the block, so that the terminations follow the resistor corner with the arms. Each buffer input and the detector's taps at the shifter's IN and L1 are bench parts, a resistor and a capacitor each, from the design file's ``[loads]``. The deck runs AC at f_low, f0 and f_high and a transient of 10 ns to settle and 38 periods to measure, with a 2 ps step, and writes both. ``python3 -m andros.benches arms`` then prints the phase and amplitude ratio of qa over ia from the AC run, the phase of their fundamentals in the transient, the four-edge phase with each waveform at its own 50 % duty threshold, and the second and third harmonics at both buffer inputs. ``tests/test_benches.py`` holds these figures to waveforms of known phase, amplitude and harmonics.

Figures
-------

.. list-table:: Shifter between ideal R0 ports (sp bench)
   :header-rows: 1
   :widths: 10 15 15 15 22 23

   * - Corner
     - S21 at f0, dB
     - Phase at f0, deg
     - Return loss, dB
     - Predicted with the synthesis's passives
     - Predicted with the kit's passives
   * - tt
     - -6.96
     - 86.87
     - 8.51
     - -7.07 dB, 89.48 deg
     - -7.08 dB, 89.47 deg
   * - ss
     - -6.49
     - 86.13
     - 7.06
     - -7.23 dB, 91.12 deg
     - -6.55 dB, 88.82 deg
   * - ff
     - -7.57
     - 87.33
     - 9.44
     - -6.71 dB, 87.32 deg
     - -7.72 dB, 89.29 deg

The predictions are the study's, the tee with each gyrator's characterised impedance at the corner's code, solved in the tool's nodal model. Between them, the kit's passives at the locked corner move ss by -1.6 degrees and ff by +1.1 degrees, because the resistors and MIM shift against the ideal ports. At tt, where the kit's passives equal the synthesis's, four runs of the sp deck on 2026-12-21 on the gyrators sized before the loads, each with the shifter's netlist changed by hand and not committed, took the extracted result apart:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Shifter netlist at tt
     - S21, dB
     - Phase, deg
   * - extracted gyrators with ideal passives of the synthesis's values
     - -7.64
     - 89.59
   * - extracted gyrators with the kit's resistor and MIM devices, no wiring of the shifter
     - -7.65
     - 89.24
   * - extracted shifter without the capacitance inside the MIM outlines
     - -7.64
     - 87.97
   * - extracted shifter
     - -7.49
     - 87.85

The first line is within 0.1 degree of the study's prediction from the impedance tables. The res_high_po model's own capacitance costs 0.35 degree. The shifter's wiring costs 1.27 degrees, mostly through the capacitance that it adds at the three gyrator ports, which lowers their resonance, and the MIM bottom plates on IN and OUT. The capacitance counted inside the MIM outlines adds 0.15 dB and 0.12 degree.

The locked stretch rows s21 (at least -6 dB) and return_loss (at least 10 dB) are missed at every corner. The synthesis itself gives -8.04 dB and 8.08 dB over the band with its gyrator model of series Q 7.2, so the rows are out of reach of gyrators with Q of 5 to 9. Stretch rows gate nothing, and both figures are printed in every run.

.. list-table:: Two arms at vin_pk (arms bench)
   :header-rows: 1
   :widths: 10 12 18 12 12 12 12 12

   * - Corner
     - AC at f0, deg
     - AC over the band, deg
     - Ratio, dB
     - Transient less AC, deg
     - Four edges less transient, deg
     - h2 at qa, %
     - qa, mV
   * - tt
     - 89.96
     - 88.90 to 90.76
     - +0.42
     - -0.053
     - -0.007
     - 1.32
     - 7.26
   * - ss
     - 90.25
     - 88.64 to 92.07
     - -0.41
     - -0.052
     - -0.002
     - 0.88
     - 7.00
   * - ff
     - 90.08
     - 89.13 to 90.49
     - -0.38
     - -0.074
     - -0.019
     - 2.06
     - 7.20

Every row of the two arms is met: the phase at f0 within 90 +/- 0.5 degrees at tt (``arms_phase_f0``), within 90 +/- 3 degrees over the band at each corner (``arms_phase_band_low`` and ``arms_phase_band_high``), the amplitude ratio within 0.5 dB (``arms_ratio``), the transient's fundamental within 0.5 degree of AC (``arms_tran``) and the four-edge phase at 50 % duty within 0.3 degree of the transient's fundamental (``arms_edges``). The ratio's margin is thin at tt and ss, where it reaches +0.42 and -0.41 dB at the band's edges.

Two arms
--------

The I arm lags by the capacitance of its own resistors and wiring, and the Q arm's extracted phase is below the prediction by the amount taken apart above. With legs 5.73 um wide and ideal terminations, a run of the arms bench on 2026-12-21 (not committed) gave 91.42 degrees at tt: 87.85 in the Q arm against a lag of 3.57 degrees in the I arm. With the terminations on res_high_po the phase rose to 92.33 degrees, because their capacitance loads both arms alike but the two arms' output impedances differ. A shunt MIM on the I arm would have added lag, the wrong way. Shifting the synthesis's target by -2.33 degrees (``offset_deg``) would have raised the NGD inductance from 39.52 to 43.66 nH and lowered its Q to 4.9, close to the port's self-resonance. Legs of 2.85 um cut the I arm's own lag: in ngspice alone between R0 ports its model lag falls from 2.14 to 0.56 degree, and the extracted arms read 90.33 degrees at tt. Because the attenuator's lag and the shifter's loss of phase both follow the resistor corner, the arms' phase at f0 stays within 1.1 degree of 90 at every corner.

Not covered
-----------

* The loads are the tt figures at every corner, as resistors and capacitors that stand in for the buffers' and the detector's inputs.
* The code at tt is the study's, from the impedance tables without the shifter's wiring, not a choice made by simulating the extracted block.
* Mismatch is not simulated.
* The sp and arms decks bias the gyrators from ideal current sources into one-finger masters, not from the trim bias cell.
