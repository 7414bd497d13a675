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

The port's impedance depends on what drives NB and PB, because the pfet sources couple the port into PB through their gate-drain capacitance and the wiring, and the tail couples S into NB. The tool's model, the benches and every figure of the cells are taken with NB and PB driven from one-finger diode masters at the currents ib_n and ib_p that Figures below gives. NB and PB must see the masters' impedance at f0. A bias with any other impedance at f0, a lower one and decoupled nodes included, must be characterised again with the cells before use. A lower impedance is not safer: with NB decoupled to ground and PB to the rail by 1 nF each and the masters' currents unchanged, the tee cell's least Re Z in the band is -10.5, -11.8 and -3.9 ohm at tt, ss and ff, and the NGD cell reads 37.75 nH at tt instead of 42.98 (scratch ``signoff sim`` runs of the cells' benches at commit e7711d7, not committed).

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

Both tables come from the run of ``.ci/run`` on a clean clone of commit e7711d7 on 2026-12-22. The prediction is that of ``andros size`` on the committed design file, with the committed wiring. The extracted figures come from each cell's bench (``benches/gyrator_ngd.sp``, ``benches/gyrator_tee.sp``) that ``signoff run signoff/quadgen.toml`` ran on the extracted cells. The bench feeds the cell from vdd less the 0.1 V drop of the rail filter, drives NB and PB from one-finger diode masters at the currents ib_n and ib_p and VR from a voltage source, all at the corner's bias from the sizing (not the study's trim code), and injects an AC current into P. The NB master does not carry the tail current divided by the tail's fingers: its drain sits at its gate, while the tail's drain (S) sits at about 0.22 V, so at tt the NGD cell's master carries 18 % more than a tail finger. ``doc/sizing_tables.rst`` gives ib_n and ib_p at each corner's calibrated code. A second copy of the cell sits at its own port of the ideal tee, fed through R0 from a sine at vin_pk times the drive, and its describing-function inductance is compared with that at a tenth of the drive. A third copy starts with its supply and bias ramped from zero in 20 ns.

.. list-table:: ``gyrator_ngd``
   :header-rows: 1
   :widths: 46 11 11 11

   * - Figure
     - tt
     - ss
     - ff
   * - bias scale against nominal
     - 1.016
     - 1.321
     - 0.792
   * - tail current, mA
     - 0.149
     - 0.193
     - 0.116
   * - output device current, mA
     - 0.505
     - 0.657
     - 0.394
   * - NB master current (ib_n), uA
     - 21.93
     - 27.89
     - 17.71
   * - PB master current (ib_p), uA
     - 22.69
     - 30.17
     - 17.46
   * - VR, V
     - 0.885
     - 0.950
     - 0.840
   * - predicted L at f0, nH
     - 39.52
     - 39.52
     - 39.52
   * - predicted Q at f0
     - 4.0
     - 4.0
     - 3.5
   * - predicted least Re Z in the band, ohm
     - 104.8
     - 103.1
     - 119.4
   * - predicted least Re Z without wiring, ohm
     - 23.9
     - 22.8
     - 31.0
   * - extracted L at f0, nH
     - 42.98
     - 41.89
     - 43.23
   * - extracted Q at f0
     - 4.2
     - 4.7
     - 3.5
   * - extracted least Re Z in the band, ohm
     - 105.9
     - 93.4
     - 130.7
   * - extracted L against the prediction, %
     - 8.8
     - 6.0
     - 9.4
   * - port amplitude in its branch at vin_pk times the drive, mV
     - 13.2
     - 13.1
     - 12.9
   * - inductance change at that amplitude, %
     - 0.35
     - 0.22
     - 0.48
   * - start-up, port against its operating point, %
     - 3.4e-05
     - 4.3e-05
     - 2.4e-05
   * - supply current of the cell, mA
     - 0.66
     - 0.85
     - 0.51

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
     - 0.248
     - 0.323
     - 0.195
   * - output device current, mA
     - 0.712
     - 0.926
     - 0.558
   * - NB master current (ib_n), uA
     - 22.51
     - 28.63
     - 18.27
   * - PB master current (ib_p), uA
     - 23.01
     - 30.60
     - 17.79
   * - VR, V
     - 0.887
     - 0.952
     - 0.841
   * - predicted L at f0, nH
     - 22.40
     - 22.40
     - 22.40
   * - predicted Q at f0
     - 8.4
     - 8.4
     - 7.1
   * - predicted least Re Z in the band, ohm
     - 28.5
     - 28.8
     - 34.0
   * - predicted least Re Z without wiring, ohm
     - 9.7
     - 9.9
     - 13.0
   * - extracted L at f0, nH
     - 23.50
     - 22.77
     - 23.74
   * - extracted Q at f0
     - 9.9
     - 11.0
     - 7.5
   * - extracted least Re Z in the band, ohm
     - 25.3
     - 22.2
     - 33.9
   * - extracted L against the prediction, %
     - 4.9
     - 1.6
     - 6.0
   * - port amplitude in its branch at vin_pk times the drive, mV
     - 11.0
     - 11.2
     - 10.7
   * - inductance change at that amplitude, %
     - 0.26
     - 0.17
     - 0.38
   * - start-up, port against its operating point, %
     - 4.6e-05
     - 5.3e-05
     - 4.9e-05
   * - supply current of the cell, mA
     - 0.96
     - 1.26
     - 0.75

The rows ``gyrator_ngd_l_error`` and ``gyrator_tee_l_error`` hold the extracted inductance at tt within 10 % of the prediction, and the NGD cell is 8.8 % high. The prediction leaves out the outer diffusion strips of each row, the 0.5 fF rounding of the wiring and the wiring's resistance, which this extraction does not give. A bound of 10 % covers these and still fails a table or model error of a factor of two. ``tests/test_sizing.py`` holds the nodal model to ngspice on the schematic of the tee cell, within 5 % of the impedance at f0. The rows ``gyrator_*_rez`` need the least Re Z in the band above zero, ``gyrator_*_lin`` the inductance change within 1 % and ``gyrator_*_startup`` the settled port within 5 % of its operating point, at every corner.

Most of each cell's current is in the output device, which carries the current that the inductance needs in gm2 rather than a multiple of the signal. The sizing study (``doc/sizing.rst``) gives the three cells 3.26 mA at ss at the trim's code.
