Buffers and detector
====================

Each arm's sine reaches its buffer at ia or qa with about 6.6 mV peak. The buffer ``sibuf`` squares it into a clock on its own rail, and the detector squares the first NGD branch's two voltages for the calibration. Both are built from one cell, the squarer, so that the detector's stages are the buffer's own. ``andros size`` writes the four netlists ``cells/squarer.spice``, ``cells/decap.spice``, ``cells/sibuf.spice`` and ``cells/detector.spice`` from the sections ``[squarer]``, ``[sibuf]`` and ``[detector]`` of the design file, and ``andros/layout/`` draws each in Magic Tcl. The figures below come from the sign-off benches on the extracted cells in the run of ``.ci/run`` on a clean clone of commit 89d9b96 (2026-12-21), unless another run is named.

The buffer squares half to twice the arm's amplitude at tt, ss and ff after extraction. Its duty is within 0.27 % of 50 at tt and 0.32 % at ff, but its loop settles too slowly at ss, and no row of the buffer is met yet: the duty, the delay change, the ripple and the current all miss. The detector decides at tt and ff but its squarers' skew of about -2 degrees is not folded into the threshold, and at ss DL's squarer skips edges. Every row of both cells that misses stands in ``signoff/pending`` with its figures.

Squarer
-------

The squarer amplifies the difference between its input and a replica input until the signal is some hundred millivolts, turns the difference into one node, and drives its rail through three inverters. A duty-cycle loop holds the output's average at half the squarer's own rail.

The signal half's input MIM ``XCIS`` couples IN onto the first stage, and the replica half's ``XCIR`` couples the same stage's other side to ground, so that both sides see the same coupling and bias network. Each of the eight stages is an nfet pair (``XN``) with a res_xhigh_po load on each drain (``XRL``) and a tail ``XT`` from the bias mirror. A 50 fF MIM couples each side to the next stage's gate, and every gate is biased through its own resistor (``XRG``) from VCM, the first stage's output common mode, which the sense resistors ``XRMS`` and ``XRMR`` take and the MIM ``XCM`` holds. The coupling keeps every offset inside its own stage and every stage's gain at 100 MHz near its gain at f0, and the rail's ripple reaches both sides alike, so it stays common mode while the signal is small. The comparison (``XCS`` and ``XCR`` with the mirror ``XPD``, ``XPC``) turns the last stage's difference into the node C.

C is AC-coupled through ``XCT`` to the first inverter, whose input E0 is biased by the loop alone, from its output VCTL through ``XRB``. The loop averages OUT through ``XRA`` and ``XCA``, compares the average with half the rail (``XRH1``, ``XRH2``, ``XCH``) in the OTA ``XOA``, ``XOB``, and integrates the difference on ``XCI`` behind ``XRZ``. No DC current flows through ``XRB``, so the integrator alone sets E0 and leaves no static error of its own. The first inverter sits near its threshold with a crowbar current of about 25 uA.

EN low powers down every stage after the first. The switch ``XSW`` opens the bias line IBG of stages two to eight, the comparison and the OTA, ``XSG`` grounds it, and ``XSC`` pulls VCTL low, so the inverters rest with OUT high. The first stage and the bias diode ``XMB`` stay on, so the input's admittance changes little with EN. The gate capacitors ``XDB`` and ``XDG`` hold IB and IBG, because every tail couples its stage's common mode into the bias line.

.. list-table:: Squarer ports
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - IN
     - input, AC-coupled
   * - OUT
     - squared output on the squarer's rail
   * - EN
     - high: every stage on; low: only the first stage and the bias
   * - IB
     - bias current into the diode XMB, 20 uA from the constant-gm reference (a bench source stands in)
   * - VDD
     - the squarer's rail
   * - VSS
     - ground

.. list-table:: Squarer devices
   :header-rows: 1
   :widths: 24 40 36

   * - Devices
     - Kit device
     - Size, um
   * - XN1S to XN8R
     - sky130_fd_pr__nfet_01v8_lvt
     - W 2, L 0.15
   * - XRL1S to XRL8R
     - sky130_fd_pr__res_xhigh_po_0p35
     - L 1.9, about 14 kohm
   * - XT1 to XT8
     - sky130_fd_pr__nfet_01v8
     - 3 x (W 8, L 0.5), 60 uA each
   * - XRG1S to XRG8R, XRMS, XRMR
     - sky130_fd_pr__res_xhigh_po_0p35
     - L 10.9, about 80 kohm
   * - XCC1S to XCC7R
     - sky130_fd_pr__cap_mim_m3_1
     - 50 fF
   * - XCIS, XCIR, XCM, XCT
     - sky130_fd_pr__cap_mim_m3_1
     - 100 fF
   * - XCS, XCR; XPD, XPC
     - nfet_01v8_lvt; pfet_01v8
     - W 2, L 0.15; W 2, L 0.15
   * - XTC
     - sky130_fd_pr__nfet_01v8
     - 6 x (W 8, L 0.5), 120 uA
   * - XI1 to XI3
     - nfet and pfet_01v8
     - n/p widths 2/6, 3/8, 4/10
   * - XOA, XOB; XTO
     - sky130_fd_pr__nfet_01v8
     - W 1, L 2; W 1, L 1
   * - XCI
     - sky130_fd_pr__cap_mim_m3_1
     - 1 pF

The layout gives each stage one column: the gate resistor's head under the previous MIM's top plate, the pair with its gate contacted at the top only, the load resistor directly over the drain, and the next coupling MIM reached from the drain by a short bar. The replica half is the mirror image of the signal half about the axis where the two sides' sources meet. VDD and VCM run on lines above the stages, away from the signal metal. The extracted wiring is 4.36 to 4.38 fF on the gate nets of stages two to eight and 5.61 to 5.81 fF on the output nets of stages one to seven, of which 2.61 fF on each is the coupling MIM's own plate fringe, in parallel with the MIM, so that the gain sees about 1.8 and 3.0 fF. The signal and replica nets agree within 0.11 fF. These figures are summed from ``signoff extract`` of the squarer built from the netlist of commit 246f9f4. The comparison, the inverters, the loop and the bias rows keep the earlier drawing. The squarer is 125.7 by 103.6 um (13,021 um2).

Buffer
------

``sibuf`` is the squarer behind its own RC section from VDDF: four parallel res_high_po_5p73 legs of 100 ohm together (``XRS1`` to ``XRS4``) onto the internal rail VDDB, and twenty decoupling tiles ``decap`` on VDDB, each two 10 by 10 um nfet gate capacitors under a 19.85 um MIM. Two large gates in place of eight 5 by 5 um fingers give the same capacitance with 40 devices in the extracted buffer rather than 160, which shortens every bench of the buffer. VDDF enters only at the legs. Its ports are IN, OUT, IB, VDDF and VSS. The cell is 143.7 by 235.0 um (33,770 um2), the tiles 4 by 5 above the squarer.

Detector
--------

``detector`` holds two squarers, ``XSA`` on the branch's input A and ``XSL`` on its inductor node L, each on VDDF with EN on CAL. L reaches ``XSL`` through the divider ``XCT`` (100 fF, L to the tap LT) and ``XCB`` (20 fF, LT to ground), so that DL's squarer sees about DA's amplitude, and ``XRT`` (about 100 kohm) gives the tap its DC level. The two bias diodes share IB, which takes 40 uA. The cell is 277.0 by 118.3 um (32,776 um2), the squarers mirror images with their inputs facing the divider between them. The extracted tap carries 16.6 fF of wiring, of which 4.95 fF is the plate fringe of the MIM to L and 4.88 fF that of the squarer's input MIM, each in parallel with its own MIM, and 6.3 fF goes to ground.

.. list-table:: Detector ports
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - A
     - the first NGD branch's input (the shifter's IN)
   * - L
     - the first NGD branch's inductor node (the shifter's L1)
   * - DA, DL
     - squared A and L
   * - CAL
     - high while the calibration runs; low powers down every stage after each squarer's first
   * - IB
     - bias of both squarers, 40 uA
   * - VDDF, VSS
     - filtered rail and ground

Benches
-------

``benches/sibuf.sp`` drives one extracted buffer from a 200 ohm source whose amplitude and frequency step through a fixed schedule in one transient: 120 ns at the arm's amplitude at f0, then 40 ns at each of 1 dB less, 1 dB more, half and twice that amplitude, and the same five at f_low and f_high. The source is a behavioural sine whose phase is piecewise linear in time, so every step is phase-continuous. The post script ``python3 -m andros.benches sibuf`` takes the last 16 periods of each segment: the duty at the midpoint of the output's own swing, the delay from the source's rising zero crossing to the output's rising midpoint crossing, and the buffer's current from VDDF without the bias current. ``settle_pct`` is the largest change of duty between the last two windows of 16 periods. An AC run then gives the input's admittance at f0.

``benches/sibuf_ripple.sp`` feeds two buffers 90 degrees apart through the plan's rail filter as a bench part (20 ohm and 0.4 nF), with the block's 0.1 V filter drop taken off VDD. After 150 ns the spacings of the four edges of I and Q are taken cycle by cycle for 20 ns, each output at the midpoint of its own swing, and then ripple_pp at ripple_f is added on VDD. The figure is the largest change of any spacing over two ripple periods, starting one ripple period after the ripple, against the mean of the same spacing before it.

``benches/detector.sp`` drives A and L behind 200 ohm at the branch's amplitudes at vin_pk (the synthesis gives 9.97 and 13.13 mV), with L leading A by the study's threshold plus one degree for 150 ns, then by the threshold less one degree for 30 ns. The post script reads the XOR's phase from the squared outputs' duty and the skew of DL's squarer from the edges, and decides each reading against the threshold. AC runs then give each input's admittance at f0 with CAL high and low, and an operating point gives the current with CAL low.

Figures
-------

The figures come from the run of ``.ci/run`` on a clean clone of commit 89d9b96.

.. list-table:: Buffer at each corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - duty, least to greatest over f_low to f_high and half to twice the amplitude, %
     - 49.73 to 50.27
     - 47.14 to 53.74
     - 49.95 to 50.32
   * - delay change from 1 dB less to 1 dB more, deg
     - 0.83
     - 6.62
     - 0.82
   * - delay at f0, arm's amplitude, deg
     - 186.4
     - 285.7
     - 77.4
   * - two buffers' current, mA
     - 1.76
     - 1.59
     - 1.90
   * - largest spacing change under ripple, deg
     - 3.05
     - 37.97
     - 1.99
   * - input at f0: conductance, uS, and capacitance, fF
     - 23.6, 10.2
     - 16.5, 9.1
     - -84.0, 8.3

At ss the loop has not settled when the first segments are measured (``settle_pct`` 4.0 %), and the ripple bench's spacings before the ripple are 80.8 to 98.9 degrees, so the ss figures show an unsettled loop rather than the ripple. In the ripple bench the rise-to-fall spacings move and the rise-to-rise ones stay within 0.25 degree, so the ripple moves the buffers' thresholds rather than their delays. The input's conductance at ff is negative at the AC operating point with every stage on; it is positive with EN low (the detector's A input, below), and no oscillation showed in any transient.

.. list-table:: Detector at each corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - XOR phase less the applied lead, worst, deg
     - -1.89
     - DL's squarer skips edges
     - -1.27
   * - skew of DL's squarer against DA's, deg
     - -1.96
     -
     - -1.31
   * - decisions on either side of the threshold
     - both below
     -
     - both below
   * - current with CAL high, mA
     - 1.67
     -
     - 1.79
   * - current with CAL low, mA
     - 0.149
     - 0.133
     - 0.173
   * - A's admittance at f0, CAL high then low: uS, fF
     - 36.6, 14.5; 13.5, 10.3
     - 19.7, 10.0; 12.7, 10.4
     - -143, 5.4; 14.3, 10.3
   * - L's admittance at f0, CAL high then low: uS, fF
     - 26.5, 31.8; 13.9, 29.3
     - 17.0, 32.1; 12.8, 32.3
     - -75.5, 23.3; 15.2, 26.6

The buffer's input is 23.6, 16.5 and -84.0 uS in parallel with 10.2, 9.1 and 8.3 fF at f0 at tt, ss and ff, against 14 fF and about 37 uS before. The arms still see no load capacitance in the study (``doc/sizing.rst``). With CAL low the detector's squarers keep their first stages on, so the branch sees the CAL-low admittance in operation; with CAL high A's capacitance is 4 fF higher at tt. About 30 fF at L1 moves the first NGD inductor by about 20 %, far past the 1 % that the lin rows allow, and the gyrators are not characterised again with this load. The squarers' skew of about -2 degrees is measured but not folded into the threshold: it differs by 0.65 degree between tt and ff, has no figure at ss, and the design file holds one value for all corners.

The noise bench (``benches/noise.sp``, generated by ``andros study``) integrates the noise at each buffer's last differential stage from 10 MHz to 30 GHz and refers it back through the chain's gain at f0. At tt it gives 43.6 ps rms at Q and 39.0 ps at I, against 9.3 and 9.5 ps from a 200 ohm source alone over the chain's own noise bandwidth of 169 GHz, and at ff 19.9 and 18.0 ps against 3.7 ps. The chain's noise bandwidth is set by its gain against frequency, which at this level is not limited near f0, so the chain's own noise over the whole band dominates; at ss the figure (139 ps) comes from a gain that the AC operating point does not share with the running buffer.

Design choices and attempts
---------------------------

The plain self-biased chain is the reference case of the plan's probe (122 to 366 degrees of rise-to-fall swing under ripple at tt). The squarer keeps the signal differential against the replica until the comparison.

The gain at 1.9 GHz decided the first stage and the chain. A stage's gain there is about gm over the whole capacitance of its output and of the next gate, so the layout's wiring counts as much as the devices. The figures below are the differential gain at f0 from IN to the comparison's output C with a 200 ohm source, from AC runs on extracted squarers with ideal bias and supply (VDDB at VDD less 0.18 V), in scratch runs of this issue that are not committed.

.. list-table:: Chain gain at f0, IN to C, extracted
   :header-rows: 1
   :widths: 52 16 16 16

   * - Chain
     - tt
     - ss
     - ff
   * - four self-biased complementary stages, 30 fF couplings, 60 uA a stage (the earlier cell)
     - 21.6
     - 1.6
     - 54
   * - six resistor-loaded pairs, 50 fF couplings, 60 uA a stage
     - 178
     - 89
     - 215
   * - eight resistor-loaded pairs, 50 fF couplings, 60 uA a stage, comparison at 80 uA (this cell's chain)
     - 861
     - 346
     - 1,200
   * - eight pairs at 40 uA a stage, 20 kohm loads
     - 342
     - 110
     - 605

In the earlier cell the tails of the complementary stages were in triode at ss (66 mV across them), because an nfet's and a pfet's gate voltage at 100 C and 30 uA left too little of the 1.44 V rail, and the extraction halved each stage's gain from 3.9 to 2.1 at tt. A resistor-loaded pair needs only one gate voltage and its load's drop, and the new layout leaves about 1.8 fF of wiring on a gate net and 3.0 fF on an output net, against 9 and 11.6 fF before. Six stages squared the arm's amplitude at tt and ff but not half of it at ss; eight do in the squarer alone at VDDB of 1.44 V. The eight-stage squarer at 40 uA a stage did not square at ss.

The loop was tried in five more forms on the extracted chain, with a transient that steps the amplitude from one to twice to half the arm's:

* a trim pair injecting into the first stage's loads, with the chain DC-coupled, oscillated at every corner, because the chain's DC gain made the loop's gain far too high;
* a trim pair on the last stage's loads, with the first inverter self-biased through a resistor, was stable and settled in 30 ns but had only about 2 % of duty range: 51.4, 56 and 49.6 % at tt, ss and ff;
* a trim pair on the seventh stage had no effect, because the coupling to the eighth blocks its offset;
* the self-biased first inverter shifted through a resistor from the loop, the earlier cell's form, settled 40 mV from half the rail at ss, because the resistor's current makes the loop proportional;
* the first inverter biased by the loop alone, the form of this cell, leaves no static error, and its OTA's tail of W 1, L 1 settles tt and ff in about 60 ns. At ss the duty moves about 0.35 % a millivolt of VCTL, four to eight times more than at tt and ff, because the first inverter's output does not reach the rails there, and the loop rings.

Each buffer draws about 0.85 mA, twice the line that the study left it, and a 200 ohm section then drops 0.17 V rather than the plan's 80 mV. At ss that left VDDB at about 1.35 V, where the extracted buffer did not square half the arm's amplitude (a ``signoff sim`` run of the sweep on the working tree before commit 246f9f4, with the 200 ohm section, not committed). The section is therefore 100 ohm, which drops about the plan's 85 mV. With the same twenty tiles its time constant halves to about 5 ns, about 10 dB at 100 MHz rather than 16. In the ripple bench the two sections gave 3.52 and 3.05 degrees at tt and 1.75 and 1.99 degrees at ff, and only the 100 ohm section gave a figure at ss (``signoff sim`` runs on the working tree before commit 246f9f4, not committed; the run of ``.ci/run`` at 89d9b96 gave the same 3.05 and 1.99), so the smaller drop mattered more than the lost attenuation, whose effect is hidden under the buffer's own sensitivity.

The two buffers and the detector take 100,316 um2, against the plan's 0.022 mm2 for them, so the block's area row cannot hold with these cells. The squarer is 13,021 um2, the buffer's twenty tiles 10,525 um2.
