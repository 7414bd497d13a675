Gyrator-C inductor
==================

The cell ``gyrator`` is a grounded active inductor. Every inductor of the shifter is one of these cells, sized by ``andros size`` from the design file ``design/quadgen.toml``.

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

The tool sizes the cell from four targets in the design file: the inductance at f0, the peak inductor current, the least ratio of the output device's current to that peak (1.5) and the rail filter's drop. Each device role has a length and the gm/ID at which it is sized at typical. The steps are:

1. MC is sized for ``out_ratio_aim`` times the peak current at its gm/ID, and MPP for the same current.
2. The tail current is solved so that the predicted inductance at f0 equals the target at typical, with the pair, the tail and MPX scaled with it at their own gm/ID.
3. Widths are split into fingers of at most ``finger_max``.
4. At each corner a common bias scale is solved that restores the inductance, as the trim will. Where the least of these scales leaves the output device below ``out_ratio_aim`` times the peak current, the output current is raised and the steps are repeated.
5. At each corner's bias the tool refuses a design whose output current is below 1.5 times the peak, whose Re Z falls to zero or below anywhere in the band (with the layout's wiring and without it), whose stacks leave a device within the margin of its saturation voltage at the rail less the filter's drop, or whose tail, with the port pulled low and MB taking the whole tail, passes less than 1.2 times the current of MPX (in that state the loop can latch with P low and X high).

The prediction solves the DC state of the cell from its gate voltages with the gm/ID tables, so the currents of the tail and the pfet sources follow their own drain voltages. It then forms a nodal model of every device from the tables, with each device's whole capacitance matrix. The drain and source rows of that matrix differ from the gate column in saturation, In this project's first sizing pass, a model with reciprocal capacitances alone put the least Re Z at typical at +14 ohm, where ngspice on the same netlist, with NB and PB decoupled, gave -94 ohm. The diode masters that drive NB and PB are part of the model, because the pfet sources couple the port into PB through their gate-drain capacitance.

The peak current of the tee inductor, 0.40 mA, is that of the lossless tee of the plan at R0 = 400 ohm with a 25 nH inductor, driven by vin_pk through R0, computed with numpy for the design file. The NGD branches take some of the power in the real shifter, so the figure is an upper bound.

Wiring
------

The committed wiring file, extracted from the layout of commit 29edf3d, puts 50.5 fF of wiring capacitance on P and 21.5 fF on X, and with it the predicted inductance at f0 is about half again that of the cell without wiring (table below). The sizing therefore reads the wiring of the laid-out cell back from its extraction (``make wiring`` runs ``signoff extract`` and writes ``cells/gyrator.wiring.toml``, in steps of 0.5 fF) and sizes again with it. Widths are kept on a 0.05 um grid, so that the sizing and the layout settle on the same wiring within a few passes. CI rebuilds the wiring file from the layout it has just drawn and fails if it differs from the committed one.

The cell must also keep Re Z above zero with its wiring left out, so that its margin does not rest on the couplings of one layout.

Layout
------

The cell is drawn by ``andros/layout.py`` as Magic Tcl from Magic's sky130 device generators, in three rows on one vertical axis. Each row is enclosed by its own closed ring of substrate tap and has a one-finger dummy at each end, with all four terminals on its rail.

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

The tool's prediction comes from ``andros size`` on the committed design file, with the committed wiring. The extracted figures come from the gyrator bench (``benches/gyrator.sp``) that ``signoff run signoff/quadgen.toml`` ran on the extracted cell, in the run of ``.ci/run`` on a clean clone of commit 29edf3d on 2026-12-20. The bench feeds the cell from vdd less the 0.1 V drop of the rail filter, drives NB and PB from one-finger diode masters and VR from a voltage source, all at the corner's bias, and injects an AC current into P.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11

   * - Figure
     - tt
     - ss
     - ff
   * - bias scale against nominal
     - 1.018
     - 1.305
     - 0.807
   * - tail current, mA
     - 0.231
     - 0.296
     - 0.182
   * - output device current, mA
     - 0.808
     - 1.037
     - 0.641
   * - VR, V
     - 0.856
     - 0.912
     - 0.817
   * - predicted L at f0, nH
     - 25.0
     - 25.0
     - 25.0
   * - predicted Q at f0
     - 6.3
     - 6.8
     - 5.1
   * - predicted least Re Z in the band, ohm
     - 41.7
     - 38.4
     - 51.4
   * - predicted least Re Z without wiring, ohm
     - 6.8
     - 5.2
     - 11.4
   * - extracted L at f0, nH
     - 26.14
     - 25.34
     - 26.07
   * - extracted Q at f0
     - 7.2
     - 9.0
     - 5.4
   * - extracted least Re Z in the band, ohm
     - 37.6
     - 29.2
     - 50.5
   * - extracted L against the prediction, %
     - 4.6
     - 1.3
     - 4.3
   * - extracted L against the prediction without wiring, %
     - 57.9
     - 53.5
     - 56.2
   * - supply current of the cell, mA
     - 1.04
     - 1.34
     - 0.82

The project's row ``gyrator_l_error`` holds the extracted inductance at tt within 10 % of the prediction. On the schematic, without wiring, the nodal model and ngspice agree within 3 % on the inductance and within 2 ohm on the least Re Z at all three corners (``signoff sim signoff/quadgen.toml gyrator --schematic`` at commit 29edf3d; ``tests/test_sizing.py`` holds the typical point to 5 % of the impedance at f0), and what the prediction leaves out of the extracted cell is small: the outer diffusion strips of each row, the 0.5 fF rounding of the wiring and the wiring's resistance, which this extraction does not give. A bound of 10 % covers these and still fails a table or model error of a factor of two. The row ``gyrator_rez`` needs the least Re Z in the band above zero at every corner.

The cell takes 1.04 mA at tt and 1.34 mA at ss, most of it in the output device, because that device must carry 1.5 times the 0.40 mA peak current at the ff bias, which is 0.81 times the typical one. Three such cells would take most of the block's 5 mA, so the sizing study of the whole shifter must revisit R0 and the trim span.
