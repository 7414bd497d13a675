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

Sizing
------

The tool sizes the cell from four targets in the design file: the inductance at f0, the peak inductor current, the least ratio of the output device's current to that peak (1.5) and the rail filter's drop. Each device role has a length and the gm/ID at which it is sized at typical. The steps are:

1. MC is sized for ``out_ratio_aim`` times the peak current at its gm/ID, and MPP for the same current.
2. The tail current is solved so that the predicted inductance at f0 equals the target at typical, with the pair, the tail and MPX scaled with it at their own gm/ID.
3. Widths are split into fingers of at most ``finger_max``.
4. At each corner a common bias scale is solved that restores the inductance, as the trim will. Where the least of these scales leaves the output device below ``out_ratio_aim`` times the peak current, the output current is raised and the steps are repeated.
5. At each corner's bias the tool refuses a design whose output current is below 1.5 times the peak, whose Re Z falls to zero or below anywhere in the band, whose stacks leave a device within the margin of its saturation voltage at the rail less the filter's drop, or whose tail, with the port pulled low and MB taking the whole tail, passes less than 1.2 times the current of MPX (in that state the loop can latch with P low and X high).

The prediction solves the DC state of the cell from its gate voltages with the gm/ID tables, so the currents of the tail and the pfet sources follow their own drain voltages. It then forms a nodal model of every device from the tables, with each device's whole capacitance matrix. The drain and source rows of that matrix differ from the gate column in saturation, and a model with reciprocal capacitances alone predicted Re Z about 100 ohm too high in a first pass at typical, against ngspice on the same netlist. The diode masters that drive NB and PB are part of the model, because the pfet sources couple the port into PB through their gate-drain capacitance.

The peak current of the tee inductor is taken from the lossless tee of the plan at R0 = 400 ohm with a 25 nH inductor, driven by vin_pk through R0: 0.40 mA. The NGD branches take some of the power in the real shifter, so the figure is an upper bound.
