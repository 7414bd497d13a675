Buffers and detector
====================

Each arm's sine reaches its buffer at ia or qa with about 6.6 mV peak. The buffer ``sibuf`` squares it into a clock on its own rail, and the detector squares the first NGD branch's two voltages for the calibration. Both are built from one cell, the squarer, so that the detector's stages are the buffer's own. ``andros size`` writes the four netlists ``cells/squarer.spice``, ``cells/decap.spice``, ``cells/sibuf.spice`` and ``cells/detector.spice`` from the sections ``[squarer]``, ``[sibuf]`` and ``[detector]`` of the design file, and ``andros/layout/`` draws each in Magic Tcl. The figures below come from the sign-off benches on the extracted cells in the run of ``.ci/run`` on a clean clone of commit 08bc912 (2026-12-21), unless another run is named. The run of ``.ci/run`` on a clean clone of commit 32a3b0f printed the same bench figures and ran the noise bench itself.

The buffer meets its rows at ff only. At tt it squares the arm's own amplitude but skips edges at half of it, and at ss it does not give a clock at all, because the chain's gain at 1.9 GHz after extraction is too low at 100 C and 1.45 V. Every row of both cells that misses stands in ``signoff/pending`` with its figures.

Squarer
-------

The squarer amplifies the difference between its input and a replica input until the signal is some hundred millivolts, turns the difference into one node, and drives its rail through three inverters. A duty-cycle loop holds the output's average at half the squarer's own rail.

The signal half's input MIM ``XCIS`` couples IN onto the first stage, and the replica half's ``XCIR`` couples the same stage's other side to ground, so that both sides see the same coupling and bias network. Each of the four stages is a pair of self-biased complementary inverters (``XN``, ``XP`` and the feedback resistor ``XRF``) whose nfet sources share one tail ``XT`` from the bias mirror. A 30 fF MIM couples each side to the next stage. The coupling keeps every stage's gain at 100 MHz below its gain at f0, and the rail's ripple reaches both sides alike, so it stays common mode while the signal is small. The comparison (``XCS`` and ``XCR`` with the mirror ``XPD``, ``XPC``) turns the last stage's difference into the node C.

C is AC-coupled through ``XCT`` to the first inverter, which holds its input E0 at its own threshold through ``XRS``. The loop shifts that level through ``XRB`` from its output VCTL, so it moves a defined trip point rather than set one. It averages OUT through ``XRA`` and ``XCA``, compares the average with half the rail (``XRH1``, ``XRH2``, ``XCH``) in the OTA ``XOA``, ``XOB``, and integrates the difference on ``XCI`` behind ``XRZ``.

EN low powers down every stage after the first. The switch ``XSW`` opens the bias line IBG of stages two to four, the comparison and the OTA, ``XSG`` grounds it, and ``XSC`` pulls VCTL low, so the inverters rest with OUT high. The first stage and the bias diode ``XMB`` stay on, so the input's admittance hardly changes with EN. The gate capacitors ``XDB`` and ``XDG`` hold IB and IBG, because every tail couples its stage's common mode into the bias line, and without them the small-signal chain peaked at 560 MHz in a schematic run.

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
   * - XN1S to XN4R
     - sky130_fd_pr__nfet_01v8_lvt
     - W 4, L 0.15
   * - XP1S to XP4R
     - sky130_fd_pr__pfet_01v8_lvt
     - W 1.5, L 0.35
   * - XT1 to XT4, XTC
     - sky130_fd_pr__nfet_01v8
     - 3 x (W 8, L 0.5), 60 uA each
   * - XRF1S to XRF4R, XRS
     - sky130_fd_pr__res_xhigh_po_0p35
     - L 10.9, about 80 kohm
   * - XCC1S to XCC3R
     - sky130_fd_pr__cap_mim_m3_1
     - 30 fF
   * - XCIS, XCIR, XCT
     - sky130_fd_pr__cap_mim_m3_1
     - 100 fF
   * - XI1 to XI3
     - nfet and pfet_01v8
     - n/p widths 1/3, 2/4, 3/6
   * - XOA, XOB; XTO
     - sky130_fd_pr__nfet_01v8
     - W 1, L 2; W 8, L 0.5 (20 uA)
   * - XCI
     - sky130_fd_pr__cap_mim_m3_1
     - 1 pF

The layout places the signal chain as one compact cell along the top of the squarer, the replica half an exact mirror of the signal half, each stage's inverter between the heads of its own feedback resistor and each coupling MIM over the joint between two resistors. No gate or output net of a stage runs on a channel track. The extracted wiring is 5.2 to 8.7 fF on the gate nets and 3.8 to 6.5 fF on the output nets, of which the kit MIM's own plate coupling is 1.7 fF on each coupled net, with the signal and replica nets within 0.22 fF of each other. The tails, the decoupling gates, the enable devices and the loop stand in rows below. The squarer is 111.2 by 95.5 um.

Buffer
------

``sibuf`` is the squarer behind its own RC section from VDDF: four parallel res_high_po_5p73 legs of 200 ohm together (``XRS1`` to ``XRS4``) onto the internal rail VDDB, and twenty decoupling tiles ``decap`` on VDDB, each a 5 by 5 um nfet gate capacitor of 8 fingers under a 19.85 um MIM. VDDF enters only at the legs. Its ports are IN, OUT, IB, VDDF and VSS. The cell is 129.2 by 226.3 um (29,242 um2), the tiles 4 by 5 above the squarer.

Detector
--------

``detector`` holds two squarers, ``XSA`` on the branch's input A and ``XSL`` on its inductor node L, each on VDDF with EN on CAL. L reaches ``XSL`` through the divider ``XCT`` (100 fF, L to the tap LT) and ``XCB`` (20 fF, LT to ground), so that DL's squarer sees about DA's amplitude, and ``XRT`` (about 100 kohm) gives the tap its DC level. The two bias diodes share IB, which takes 40 uA. The cell is 248.1 by 110.3 um (27,357 um2), the squarers mirror images with their inputs facing the divider between them. The extracted tap carries 16.6 fF of wiring, of which 4.9 fF couples to L and 4.9 fF to the squarer's gate.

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

The figures come from the run of ``.ci/run`` on a clean clone of commit 08bc912.

.. list-table:: Buffer at each corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - duty, least to greatest over f_low to f_high and half to twice the amplitude, %
     - output skips edges at half the amplitude
     - no clock
     - 51.05 to 51.31
   * - delay change from 1 dB less to 1 dB more, deg
     -
     -
     - -3.50
   * - delay at f0, arm's amplitude, deg
     -
     -
     - 54.8
   * - two buffers' current, mA
     -
     -
     - 1.07
   * - input at f0: conductance, uS, and capacitance, fF
     - 37.4, 14.1
     - 28.2, 14.1
     - 42.6, 15.1

.. list-table:: Detector at each corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - XOR phase less the applied lead, worst, deg
     - -1.21
     - squarers skip edges
     - -0.31
   * - skew of DL's squarer against DA's, deg
     - -1.22
     -
     - -0.37
   * - decisions on either side of the threshold
     - both below
     -
     - right
   * - current with CAL high, mA
     - 0.84
     -
     - 0.97
   * - current with CAL low, mA
     - 0.166
     - 0.128
     - 0.198
   * - A's admittance at f0, CAL high then low: uS, fF
     - 38.0, 14.9; 40.3, 14.2
     - 29.6, 14.6; 31.9, 14.4
     - 16.8, 14.9; 49.9, 14.0
   * - L's admittance at f0, CAL high then low: uS, fF
     - 26.2, 31.7; 27.7, 31.3
     - 21.4, 34.5; 22.7, 34.4
     - 15.2, 28.9; 33.3, 28.5

The buffer's input is 37.4, 28.2 and 42.6 uS in parallel with 14.1, 14.1 and 15.1 fF at f0 at tt, ss and ff. With CAL low the branch sees 0.2 to 0.9 fF less and up to 33 uS more at A. About 31 fF at L1 moves the first NGD inductor by omega^2 L C, about 22 % at 39.5 nH, which is far past the 1 % that the lin rows allow. The gyrators are not characterised again with this load yet, and the shifter does not absorb it. Nor does the study take the buffer's input into the arms yet: about 14 fF on both arms would raise the arms' phase at f0 by about 0.7 degree, past the arms_phase_f0 row, so the reference arm's leg width must be chosen again with it.

The noise bench (``benches/noise.sp``, generated by ``andros study``) integrates the noise at each buffer's last differential stage from 10 MHz to 30 GHz and refers it back through the chain's gain at f0. At tt it gives 50 ps rms at Q and 55 ps at I, against 6.5 ps from a 200 ohm source alone over the chain's own noise bandwidth of 82 GHz, and at ff 21 ps against 3.2 ps (``signoff sim`` of the noise bench on the build of the run at commit 08bc912, and the same in the run of ``.ci/run`` at 32a3b0f). The chain's gain peaks well below f0, so its flicker and low-frequency noise dominate the integral, and at ss, where the chain has almost no gain at f0, the figure has no meaning.

Design choices and attempts
---------------------------

The two buffers and the detector take 85,841 um2, against the plan's 0.022 mm2 for them, so the block's area row cannot hold with these cells. The squarer's MIMs (1 pF for the loop, 100 fF at the input and the comparison) and its rows of tails and loop devices take most of its 10,627 um2, and the buffer's twenty tiles 9,700 um2.


The plain self-biased chain is the reference case of the plan's probe (122 to 366 degrees of rise-to-fall swing under ripple at tt). The squarer keeps the signal differential against the replica until the comparison, and the ripple bench of an earlier version of this cell (the OTA at 0.5 uA, a ``signoff sim`` run of commit 957ece2) gave 0.59 degree at ff against the 1 degree row and 32 degrees at tt, where the loop had not settled.

The gain at 1.9 GHz decided most of the sizing. Each stage's gain there is gm over the node's whole capacitance, and the extraction adds several fF to nodes of 10 to 15 fF. These attempts were run on the schematic with added wiring or on extracted cells, in scratch runs that are not committed:

* 20 uA a side on W 2 m 2 pairs with 20 fF couplings gave 80 at the fourth stage before extraction and 1.6 after the first layout, whose gate nets carried 11 to 16 fF.
* Smaller pairs for less capacitance starved the tails at ss, where VDDB is about 1.45 V after both filters, and stage currents fell by 45 %.
* Resistor loads in place of the pfets gave the tails headroom but the same gain at ss.
* The compact layout and 60 uA stages give about 11 at the fourth stage at tt and 3 at ss after extraction.

The loop was tried in five forms. An inverter biased by the loop alone made the loop's gain depend on the comparison's small swing and it oscillated at tt. A slicer at the output made the mirror rectify the clock and saturate. The self-biased first inverter with a loop that shifts it is stable at every corner, but it is proportional at DC, so its OTA needs 20 uA to hold the static error near 1 %.
