Gyrator-C inductor
==================

Every inductor of the shifter is a grounded gyrator-C active inductor drawn by one generator in two sizes: ``gyrator_ngd`` for the two NGD branches and ``gyrator_tee`` for the tee. ``andros size`` sizes each from the design file ``design/quadgen.toml`` for the inductance, peak current and amplitude that the synthesised tee puts on its ports, and ``doc/sizing.rst`` gives the study that chose the drive, the trim and the budget.

Circuit
-------

A non-inverting transconductor drives the internal node X from the port P, and an inverting one drives the port back from X. The capacitance of X (Cg) is then seen at the port as an inductance Cg/(gm1 gm2).

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Device
     - Terminals (d g s b)
     - Function
   * - MA, MB
     - VDD P S VSS, X VR S VSS
     - Low-Vt nfet pair. MB passes gm1 = gm/2 of the port voltage into X, without inversion.
   * - MT
     - S NB VSS VSS
     - Tail current source of the pair.
   * - MC
     - P X VSS VSS
     - Output device, the inverting transconductor gm2. Its gate capacitance is most of Cg.
   * - MPX, MPP
     - X PB VDD VDD, P PB VDD VDD
     - pfet current sources of X and P from the common gate PB.

The port carries only output conductances and the pair's input capacitance, so no conductance of the order of a transconductance loads it. The non-inverting path is the nfet pair alone, and its only internal node is the common source S.

Every stack holds one gate-source voltage and one saturation voltage. The pair's gate VR sits one saturation voltage of the tail plus one gate-source voltage of the pair above ground, and the loop settles P at the same voltage, where the pair passes exactly the current of MPX. X settles at the gate-source voltage of MC. Above P and X only the saturation voltage of a pfet source and the signal swing are needed.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Port
     - Direction
     - Function
   * - P
     - inout
     - Inductor terminal, the other end is VSS at signal frequency.
   * - NB
     - input
     - Gate voltage of the tail, from an nfet diode master of one tail finger.
   * - PB
     - input
     - Gate voltage of the pfet sources, from a pfet diode master of one MPP finger.
   * - VR
     - input
     - Reference gate of the pair, which sets the DC voltage of P.
   * - VDD, VSS
     - supply
     - The filtered rail VDDF and ground.

The port's impedance depends on what drives NB and PB, because the pfet sources couple the port into PB through their gate-drain capacitance and the wiring, and the tail couples S into NB. The bench and the tool's model drive them from one-finger diode masters, so the bias cell of the block must drive them from an impedance no higher than these masters at f0, or the cell must be characterised again with it.

Sizing
------

The tool sizes each cell from its role's targets and the design file's rules. The inductance is the synthesised tee's element at the role's ports (39.52 nH for the NGD branches, 22.40 nH for the tee), and the peak current and voltage are the larger of the role's ports at vin_pk times the drive. Each device role has a length and the gm/ID at which it is sized at typical. The steps are:

1. MC is sized for ``out_ratio_aim`` times the peak current at its gm/ID, and MPP for the same current.
2. The tail current is solved so that the predicted inductance at f0 equals the target at typical, with the pair, the tail and MPX scaled with it at their own gm/ID. A port past its self-resonance counts as an inductance above the target, so the solve stays on the inductive side.
3. Widths are split into fingers of at most ``finger_max``.
4. At each corner a common bias scale is solved that restores the inductance, as the trim will. Where the least of these scales leaves the output device below ``out_ratio_aim`` times the peak current, the output current is raised and the steps are repeated.
5. At each corner's bias the tool refuses a design whose output current is below 1.5 times the peak, whose Re Z falls to zero or below anywhere in the band (with the layout's wiring and without it), whose stacks leave a device within the margin of its saturation voltage at the rail less the filter's drop and the port's peak swing, or whose tail, with the port pulled low and MB taking the whole tail, passes less than 1.2 times the current of MPX (in that state the loop can latch with P low and X high).

The prediction solves the DC state of the cell from its gate voltages with the gm/ID tables, so the currents of the tail and the pfet sources follow their own drain voltages. It then forms a nodal model of every device from the tables, with each device's whole capacitance matrix. The drain and source rows of that matrix differ from the gate column in saturation. In this project's first sizing pass, a model with reciprocal capacitances alone put the least Re Z at typical at +14 ohm, where ngspice on the same netlist, with NB and PB decoupled, gave -94 ohm. The diode masters that drive NB and PB are part of the model, because the pfet sources couple the port into PB through their gate-drain capacitance.

Wiring
------

The sizing reads each cell's wiring back from its own extraction (``make wiring`` runs ``signoff extract`` and writes ``cells/gyrator_ngd.wiring.toml`` and ``cells/gyrator_tee.wiring.toml``, in steps of 0.5 fF) and sizes again with it. Widths are kept on a 0.05 um grid and fingers to at most 4.5 um, so that the sizing and the layout settle on the same wiring. At 5 um the NGD cell's tail changed finger count on every pass and the two wiring files alternated. CI rebuilds the wiring files from the layouts it has just drawn and fails if they differ from the committed ones.

Each cell must also keep Re Z above zero with its wiring left out, so that its margin does not rest on the couplings of one layout.

Layout
------

Each cell is drawn by ``andros/layout/gyrator.py`` as Magic Tcl, under its own name, from Magic's sky130 device generators, in three rows on one vertical axis. Each row is enclosed by its own closed ring of substrate tap and has a one-finger dummy at each end, with all four terminals on its rail.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Row
     - Contents
   * - top
     - MPP halves at both ends with MPX between them (common-centroid), in an n-well with its n-tap ring on VDD, inside the p-tap ring.
   * - middle
     - MA halves at both ends with MB between them (common-centroid).
   * - bottom
     - MT and MC side by side.

Two metal2 tracks run over each row, one for the sources and one for the drains, and metal3 risers join the rows. X is one straight riser down the centre. Every port is labelled on metal in the top cell: P, NB, PB and VR on metal2, VDD on the n-tap ring and VSS on the bottom p-tap ring.

Figures
-------

The tool's prediction comes from ``andros size`` on the committed design file, with the committed wiring. The extracted figures come from each cell's bench (``benches/gyrator_ngd.sp``, ``benches/gyrator_tee.sp``) that ``signoff run signoff/quadgen.toml`` ran on the extracted cells, in the run of ``.ci/run`` on a clean clone of commit f4aabb5 on 2026-12-21. The bench feeds the cell from vdd less the 0.1 V drop of the rail filter, drives NB and PB from one-finger diode masters and VR from a voltage source, all at the corner's bias from the sizing (not the study's trim code), and injects an AC current into P. A second copy of the cell sits at its own port of the ideal tee, fed through R0 from a sine at vin_pk times the drive, and its describing-function inductance is compared with that at a tenth of the drive. A third copy starts with its supply and bias ramped from zero in 20 ns.

.. list-table:: ``gyrator_ngd``
   :header-rows: 1
   :widths: 46 11 11 11

   * - Figure
     - tt
     - ss
     - ff
   * - bias scale against nominal
     - 1.026
     - 1.335
     - 0.803
   * - tail current, mA
     - 0.143
     - 0.186
     - 0.112
   * - output device current, mA
     - 0.484
     - 0.630
     - 0.379
   * - VR, V
     - 0.886
     - 0.952
     - 0.841
   * - predicted L at f0, nH
     - 39.52
     - 39.52
     - 39.52
   * - predicted Q at f0
     - 5.4
     - 5.5
     - 4.7
   * - predicted least Re Z in the band, ohm
     - 77.1
     - 76.0
     - 89.7
   * - predicted least Re Z without wiring, ohm
     - 25.1
     - 24.2
     - 32.0
   * - extracted L at f0, nH
     - 42.29
     - 41.37
     - 42.16
   * - extracted Q at f0
     - 6.0
     - 6.7
     - 4.8
   * - extracted least Re Z in the band, ohm
     - 73.6
     - 64.0
     - 93.2
   * - extracted L against the prediction, %
     - 7.0
     - 4.7
     - 6.7
   * - port amplitude in its branch at vin_pk times the drive, mV
     - 13.7
     - 13.6
     - 13.3
   * - inductance change at that amplitude, %
     - 0.39
     - 0.25
     - 0.54
   * - start-up, port against its operating point, %
     - 4.6e-05
     - 3.2e-05
     - 2.4e-05
   * - supply current of the cell, mA
     - 0.63
     - 0.82
     - 0.49

.. list-table:: ``gyrator_tee``
   :header-rows: 1
   :widths: 46 11 11 11

   * - Figure
     - tt
     - ss
     - ff
   * - bias scale against nominal
     - 1.033
     - 1.344
     - 0.810
   * - tail current, mA
     - 0.263
     - 0.341
     - 0.206
   * - output device current, mA
     - 0.700
     - 0.910
     - 0.548
   * - VR, V
     - 0.887
     - 0.953
     - 0.842
   * - predicted L at f0, nH
     - 22.40
     - 22.40
     - 22.40
   * - predicted Q at f0
     - 7.8
     - 7.7
     - 6.6
   * - predicted least Re Z in the band, ohm
     - 30.7
     - 31.1
     - 36.2
   * - predicted least Re Z without wiring, ohm
     - 6.6
     - 6.9
     - 9.6
   * - extracted L at f0, nH
     - 23.74
     - 23.16
     - 23.83
   * - extracted Q at f0
     - 9.0
     - 9.7
     - 7.1
   * - extracted least Re Z in the band, ohm
     - 28.1
     - 25.4
     - 36.0
   * - extracted L against the prediction, %
     - 6.0
     - 3.4
     - 6.4
   * - port amplitude in its branch at vin_pk times the drive, mV
     - 10.9
     - 11.0
     - 10.6
   * - inductance change at that amplitude, %
     - 0.27
     - 0.17
     - 0.39
   * - start-up, port against its operating point, %
     - 3.4e-05
     - 5.3e-05
     - 4.8e-05
   * - supply current of the cell, mA
     - 0.96
     - 1.26
     - 0.75


The rows ``gyrator_ngd_l_error`` and ``gyrator_tee_l_error`` hold the extracted inductance at tt within 10 % of the prediction, and the NGD cell is 7.0 % high. The prediction leaves out the outer diffusion strips of each row, the 0.5 fF rounding of the wiring and the wiring's resistance, which this extraction does not give. A bound of 10 % covers these and still fails a table or model error of a factor of two. ``tests/test_sizing.py`` holds the nodal model to ngspice on the schematic of the tee cell, within 5 % of the impedance at f0. The rows ``gyrator_*_rez`` need the least Re Z in the band above zero, ``gyrator_*_lin`` the inductance change within 1 % and ``gyrator_*_startup`` the settled port within 5 % of its operating point, at every corner.

Most of each cell's current is in the output device, which carries the current that the inductance needs in gm2 rather than a multiple of the signal. The sizing study (``doc/sizing.rst``) gives the three cells 3.19 mA at ss at the trim's code, in the run of ``.ci/run`` on a clean clone of commit 56366cc.
