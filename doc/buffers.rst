Buffers and detector
====================

Each arm's sine reaches its buffer at ia or qa with about 6.6 mV peak. The buffer ``sibuf`` squares it into a clock on its own rail, and the detector squares the first NGD branch's two voltages for the calibration. Both are built from one cell, the squarer, so that the detector's stages are the buffer's own. ``andros size`` writes the four netlists ``cells/squarer.spice``, ``cells/decap.spice``, ``cells/sibuf.spice`` and ``cells/detector.spice`` from the sections ``[squarer]``, ``[sibuf]`` and ``[detector]`` of the design file, and ``andros/layout/`` draws each in Magic Tcl. The figures below come from the sign-off benches on the extracted cells in the run of ``.ci/run`` on a clean clone of commit 42672fb (2026-12-22), unless another run is named.

The buffer squares half to twice the arm's amplitude at tt, ss and ff after extraction, and ``sibuf_squares_cold`` is met. Its duty is within 0.43 % of 50 at tt and 0.41 % at ff, but its loop settles too slowly at ss, and no row of the buffer from the plan is met yet: the duty, the delay change, the ripple and the current all miss. The detector squares both of its taps and decides on the right side of the threshold at tt, ss and ff, with the squarers' skew folded into the threshold, and it loads the branch with 7 to 10 fF at each node. Its row at ss, -40 C and 1.62 V, ``detector_squares_cold``, is met too. Every missed row of the buffer stands in ``signoff/pending`` with its figures.

Squarer
-------

The squarer amplifies the difference between its input and a replica input until the signal is some hundred millivolts, turns the difference into one node, and drives its rail through three inverters. A duty-cycle loop holds the output's average at half the squarer's own rail.

The signal half's input MIM ``XCIS`` couples IN onto the first stage, and the replica half's ``XCIR`` couples the same stage's other side to REF, which must see the same impedance as IN's source: ground in the buffer, whose source is the arm's low impedance, and a copy of the tap in the detector. VCM and the bias line move with the later stages' common mode, so a difference between the two gates' networks turns that movement into a differential input, which the chain regenerates. In the first detector, whose replica input went to ground while DL's squarer sat behind a floating tap, this held DL's squarer in a slow relaxation at ss: after extraction its gates saw about 58 and 106 fF, and the first stage's input difference swung by 2.5 mV at about 70 MHz while DA's squarer, on a low-impedance source, squared. Each of the eight stages is an nfet pair (``XN``) with a res_xhigh_po load on each drain (``XRL``) and a tail ``XT`` from the bias mirror. A 50 fF MIM couples each side to the next stage's gate, and every gate is biased through its own resistor (``XRG``) from VCM, the first stage's output common mode, which the sense resistors ``XRMS`` and ``XRMR`` take and the MIM ``XCM`` holds. The coupling keeps every offset inside its own stage and every stage's gain at 100 MHz near its gain at f0, and the rail's ripple reaches both sides alike, so it stays common mode while the signal is small. The comparison (``XCS`` and ``XCR`` with the mirror ``XPD``, ``XPC``) turns the last stage's difference into the node C.

C is AC-coupled through ``XCT`` to the first inverter, whose input E0 is biased by the loop alone, from its output VCTL through ``XRB``. The loop averages OUT through ``XRA`` and ``XCA``, compares the average with half the rail (``XRH1``, ``XRH2``, ``XCH``) in the OTA ``XOA``, ``XOB``, and integrates the difference on ``XCI`` behind ``XRZ``. No DC current flows through ``XRB``, so the integrator alone sets E0 and leaves no static error of its own. The first inverter sits near its threshold and draws a crowbar current.

The first two inverters have low-threshold pfets, pfet_01v8_lvt at the kit's least length of 0.35 um. At ss and -40 C the nfet_01v8 of the first inverter conducts 1 uA at a gate drive of 0.69 V and a pfet_01v8 of 6 um at 0.86 V, together more than VDDB of about 1.45 V at 1.62 V, so an inverter of the two, biased near its threshold, has almost no drive on either side and cannot follow C at f0. The pfet_01v8_lvt conducts 1 uA at 0.50 V there. These figures come from DC sweeps of the kit's models at 0.73 V across the device (scratch runs, not committed). The third inverter is driven nearly from rail to rail and keeps the pfet_01v8.

EN low powers down every stage after the first. The switch ``XSW`` opens the bias line IBG of stages two to eight, the comparison and the OTA, ``XSG`` grounds it, and ``XSC`` pulls VCTL low, so the inverters rest with OUT high. The first stage and the bias diode ``XMB`` stay on, so the input's admittance changes little with EN. The gate capacitors ``XDB`` and ``XDG`` hold IB and IBG, because every tail couples its stage's common mode into the bias line.

.. list-table:: Squarer ports
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - IN
     - input, AC-coupled
   * - REF
     - the replica input, AC-coupled; tied to what IN's source looks like with the signal removed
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
   * - XI1N, XI2N, XI3N
     - sky130_fd_pr__nfet_01v8
     - W 2, 3 and 4, L 0.15
   * - XI1P, XI2P
     - sky130_fd_pr__pfet_01v8_lvt
     - W 6, L 0.35
   * - XI3P
     - sky130_fd_pr__pfet_01v8
     - W 10, L 0.15
   * - XOA, XOB; XTO
     - sky130_fd_pr__nfet_01v8
     - W 1, L 2; W 1, L 1
   * - XCI
     - sky130_fd_pr__cap_mim_m3_1
     - 1 pF

The layout gives each stage one column: the gate resistor's head under the previous MIM's top plate, the pair with its gate contacted at the top only, the load resistor directly over the drain, and the next coupling MIM reached from the drain by a short bar. The replica half is the mirror image of the signal half about the axis where the two sides' sources meet. REF leaves on metal3 as the mirror image of IN's lead, next to IN on the left edge, and the extracted IN and REF nets carry 8.13 and 8.16 fF. VDD and VCM run on lines above the stages, away from the signal metal. The extracted wiring is 4.36 to 4.38 fF on the gate nets of stages two to eight and 5.61 to 5.81 fF on the output nets of stages one to seven, of which 2.61 fF on each is the coupling MIM's own plate fringe, in parallel with the MIM, so that the gain sees about 1.8 and 3.0 fF. The signal and replica nets agree within 0.11 fF. These figures are summed from ``signoff extract`` of the squarer built from the netlist of commit 246f9f4. The comparison, the inverters, the loop and the bias rows keep the earlier drawing, with the low-threshold pfets of the first two inverters in the places of the earlier ones, inside the same outline. The drawing takes inverter devices up to 0.4 um long, beyond which their drain column leaves a metal1 notch. The squarer is 125.7 by 103.6 um (13,021 um2).

Buffer
------

``sibuf`` is the squarer, with REF tied to ground, behind its own RC section from VDDF: four parallel res_high_po_5p73 legs of 100 ohm together (``XRS1`` to ``XRS4``) onto the internal rail VDDB, and twenty decoupling tiles ``decap`` on VDDB, each two 10 by 10 um nfet gate capacitors under a 19.85 um MIM. Two large gates in place of eight 5 by 5 um fingers give the same capacitance with 40 devices in the extracted buffer rather than 160, which shortens every bench of the buffer. VDDF enters only at the legs. Its ports are IN, OUT, IB, VDDF and VSS. The cell is 143.7 by 235.0 um (33,770 um2), the tiles 4 by 5 above the squarer.

Detector
--------

``detector`` holds two squarers, ``XSA`` for the branch's input A and ``XSL`` for its inductor node L, each on VDDF with EN on CAL. Each squarer sits behind a capacitive tap of its node: A reaches XSA's input AT through ``XCA`` and L reaches XSL's input LT through ``XCT``, both the kit's least MIM (about 10 fF), and ``XRA`` and ``XRT`` (about 300 kohm each) give the taps their DC level. LT also has ``XCB`` (10 fF) to ground, so that both squarers see about one amplitude. An AC run on the extracted detector of commit 5bdc646 at tt with CAL low (a scratch run, not committed) gives 0.449 of A at AT and 0.311 of L at LT, so 4.5 and 4.2 mV at the 10.1 and 13.6 mV that the sizing puts on A and L with the loads. Each squarer's REF sees an exact copy of its tap with the branch end grounded: ``XCAR`` and ``XRAR`` at AR, ``XCTR``, ``XCBR`` and ``XRTR`` at LR. The two bias diodes share IB, which takes 40 uA. The taps keep the branch's load small. The first detector had a 100 fF and 20 fF divider on L alone and loaded L with about 29 fF, which the study put at a 20 % change of the first NGD inductance, and with that load no threshold settled every corner on its needed code (``doc/sizing.rst``).

The cell is 276.4 by 138.0 um (38,134 um2), the squarers mirror images. Each squarer's tap resistor stands along its edge just above the IN and REF axis, XCA and XCT sit under the top track so that the A and L strips to the top edge are about 5 um long, and each copy of a tap is its mirror image about the axis. The extracted wiring is 2.37 fF on A and 2.42 fF on L, against about 10 fF on each before, and 13.46, 13.27, 14.12 and 13.93 fF on AT, AR, LT and LR, so that each tap and its copy agree within 0.2 fF. Of each tap's wiring 4.88 fF is the fringe of the squarer's own input MIM, in parallel with it. These figures are summed from ``signoff extract`` of the detector built from the working tree before this commit. With tap resistors of 13.6 um the cell was 118.3 um high (32,696 um2) and each tap agreed with its copy within 0.03 fF.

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

``benches/sibuf.sp`` drives one extracted buffer from a 200 ohm source whose amplitude and frequency step through a fixed schedule in one transient: 120 ns at the arm's amplitude at f0, then 40 ns at each of 1 dB less, 1 dB more, half and twice that amplitude, and the same five at f_low and f_high. The source is a behavioural sine whose phase is piecewise linear in time, so every step is phase-continuous. The post script ``python3 -m andros.benches sibuf`` takes the last 16 periods of each segment: the duty at the midpoint of the output's own swing, the delay from the source's rising zero crossing to the output's rising midpoint crossing, and the buffer's current from VDDF without the bias current. ``settle_pct`` is the largest change of duty between the last two windows of 16 periods. The input's admittance at f0 is the fundamental of the current into IN over that of IN's voltage, over the last 16 periods of the segment at f0 and the arm's amplitude, while the buffer squares. An AC run at the DC operating point would linearise the chain in the middle of its range, where the whole chain's gain feeds back through the first stage; at ff it gave a negative conductance (-84 uS) that no transient shows.

``benches/sibuf_ripple.sp`` feeds two buffers 90 degrees apart through the plan's rail filter as a bench part (20 ohm and 0.4 nF), with the block's 0.1 V filter drop taken off VDD. After 150 ns the spacings of the four edges of I and Q are taken cycle by cycle for 20 ns, each output at the midpoint of its own swing, and then ripple_pp at ripple_f is added on VDD. The figure is the largest change of any spacing over two ripple periods, starting one ripple period after the ripple, against the mean of the same spacing before it.

``benches/sibuf_start.sp`` drives one buffer as the sweep does, from its operating point with a plain sine at f0 and the arm's amplitude for 300 ns. Its post script counts the output's full edges, each a rise from below a quarter of VDD to above three quarters of it, and ``square`` is 1 when each of the last 95 periods holds exactly one: every full rising edge follows the one before by half to one and a half periods, and the first and the last lie within one and a half periods of the window's ends. It also gives the time from which the output squares to the end of the run, and the duty, the delay and the current over the last 16 periods. Sign-off runs this bench for the row ``sibuf_squares_cold`` at ss, -40 C and 1.62 V.

``benches/detector.sp`` drives A and L behind 200 ohm at the branch's amplitudes at vin_pk, with L leading A by the study's threshold plus one degree for 300 ns, then by the threshold less one degree for 30 ns. The first 300 ns let each squarer's loop settle from the operating point at ss and -40 C, and the post script first requires DA and DL each to square every one of the last 95 periods before the step, as the start bench does (``squares``, the row ``detector_squares_cold`` at that crossing); where either does not, nothing else is measured. Both leads are moved by minus the squarers' skew at the corner, which the design file gives (``skew_deg`` of ``[detector]``) and the deck selects by the corner's supply, so that the detector's reading, not the applied lead, falls a degree either side of the threshold. The post script reads the XOR's phase from the squared outputs' duty and the skew of DL's squarer from the edges, and decides each reading against the threshold, which the deck writes out as the voltage of a source. Each input's admittance with CAL high is the ratio of fundamentals over the last 16 periods before the step, as in the buffer's bench. AC runs give it with CAL low, where every stage after the first is off and the AC operating point is the one in operation, and an operating point gives the current with CAL low.

Figures
-------

The figures come from the run of ``.ci/run`` on a clean clone of commit 42672fb, except the ripple figures, which come from ``signoff sim`` of ``sibuf_ripple`` on commit 3fb617a, whose post script starts its spans clear of every edge. The detector ran at the study's threshold of 75.33 degrees with the skews of the design file.

.. list-table:: Buffer at each corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - duty, least to greatest over f_low to f_high and half to twice the amplitude, %
     - 50.08 to 50.43
     - 49.28 to 52.92
     - 50.24 to 50.41
   * - delay change from 1 dB less to 1 dB more, deg
     - 0.84
     - 3.55
     - 0.83
   * - delay at f0, arm's amplitude, deg
     - 193.1
     - 296.4
     - 88.1
   * - two buffers' current, mA
     - 1.81
     - 1.61
     - 2.03
   * - largest spacing change under ripple, deg
     - 3.25
     - 21.89
     - 2.58
   * - input at f0 while squaring: conductance, uS, and capacitance, fF
     - 12.71, 9.04
     - 13.26, 9.11
     - 14.53, 8.88

At ss the loop has not settled when the first segments are measured (``settle_pct`` 3.2 %), and the ripple bench's spacings before the ripple are 86.9 to 93.5 degrees, so the ss figures show an unsettled loop rather than the ripple. In the ripple bench at tt and ff the rise-to-fall spacings move and the rise-to-rise ones stay within 0.25 degree, so the ripple moves the buffers' thresholds rather than their delays. The input's admittance is taken from the running buffer. An AC run at the DC operating point had given 23.6, 16.5 and -84.0 uS in parallel with 10.2, 9.1 and 8.3 fF at tt, ss and ff, because there the whole chain sits in its linear range.

.. list-table:: Detector at each corner
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - XOR phase less the applied lead, worst, deg
     - -1.59
     - -1.56
     - -1.69
   * - skew of DL's squarer against DA's, deg
     - -1.63
     - -1.55
     - -1.73
   * - readings a degree above and below the threshold, deg
     - 76.38, 74.37
     - 76.33, 74.33
     - 76.38, 74.37
   * - decisions on either side of the threshold
     - right
     - right
     - right
   * - current with CAL high, mA
     - 1.74
     - 1.57
     - 1.97
   * - current with CAL low, mA
     - 0.149
     - 0.133
     - 0.173
   * - A's admittance at f0, CAL high then low: uS, fF
     - 10.3, 7.42; 3.14, 7.55
     - 11.0, 8.06; 3.53, 8.19
     - 10.3, 6.76; 2.81, 6.91
   * - L's admittance at f0, CAL high then low: uS, fF
     - -2.46, 9.01; 1.54, 9.08
     - -2.25, 10.22; 1.63, 10.30
     - -2.45, 7.92; 1.46, 8.00

Both squarers square at every corner, and the readings fall a degree either side of the threshold once the skew is folded in, so ``detector_error`` and ``detector_decision`` are met. The raw error is the skew: the XOR reads 1.6 to 1.7 degrees less lead than is applied. About a degree of it came from the taps' own lead, which the tap resistors set. With 100 kohm (``r_tap`` 13.6 um) the skew was -2.18, -1.85 and -2.39 degrees and the error passed 2 degrees at every corner; with 300 kohm it fell to -1.53, -1.16 and -1.61 degrees at the study's earlier threshold, at the cost of 5,400 um2 of cell area for the longer resistors (``signoff sim`` runs on the working tree, not committed). The low-threshold inverters moved the skew at ss to -1.55 degrees, which the design file now gives, and the study's threshold to 75.33 degrees, where this run gives the design file's skews at every corner.

.. list-table:: At ss, -40 C and 1.62 V, res and cap high
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - buffer: full edges in the last 95 periods of the start bench
     - 95
   * - buffer: squares every period from, ns after the operating point
     - 193
   * - buffer: duty and delay at f0 over the last 16 periods, %, deg
     - 50.72, 296.2
   * - buffer: current, one buffer, mA
     - 0.73
   * - detector: full edges of DA and DL in the 95 periods before the step
     - 95, 95
   * - detector: XOR phase less the applied lead, worst, and skew, deg
     - -1.58, -1.26
   * - detector: decisions on either side of the threshold
     - right

The buffer squares at f0 and the arm's amplitude at tt, ss and ff and at every crossing of the stated ranges that was run: slow transistors at -40 C with 1.62 V and with 1.8 V and at 100 C with 1.62 V, fast transistors at 100 C with 1.62 V and at -40 C with 1.98 V, each with the resistors and capacitors both high and both low, and typical transistors at -40 C and 1.62 V. From the operating point it squares after at most 193 ns, at ss, -40 C and 1.62 V with the passives high, 120 ns there with them low, 76 ns at tt, -40 C and 1.62 V, and 60 ns or less at the others. In that time the loop moves VCTL from the first inverter's trip point at the DC operating point to the level that gives 50 % duty on the running signal, from 0.81 to 0.75 V at ss, -40 C and 1.62 V in a scratch transient that recorded VCTL, on the extraction of an earlier uncommitted drawing with the inverters edited to these sizes (not committed). The detector squares, and decides on the right side of the threshold, at ss, -40 C and 1.62 V with the passives high and low, ss, -40 C and 1.8 V, ss, 100 C and 1.62 V with them low, ff, 100 C and 1.62 V with both, and tt, -40 C and 1.62 V. Apart from the row's own, these crossings come from ``signoff sim`` of the start and detector benches on the cells of commit 42672fb, with a scratch configuration that adds each crossing as a corner (not committed). The detector's worst error among them is -1.95 degrees, at ss, 100 C and 1.62 V with the passives low, because the deck folds in the ss skew wherever the supply is 1.62 V.

With CAL high the taps' capacitance is within 0.14 fF of that with CAL low at every corner, so the branch sees nearly the same load during calibration and in operation. The conductance differs by up to 7.5 uS at A, where the running chain's kickback reaches the tap, and L's is slightly negative with CAL high. The design file's ``[loads]`` takes the tt figures with CAL low, the state in operation, and the buffer's figures at tt (``doc/sizing.rst``).

The noise bench (``benches/noise.sp``, generated by ``andros study``) integrates the noise at each buffer's last differential stage from 10 MHz to 30 GHz and refers it back through the chain's gain at f0. At tt it gives 38.9 ps rms at Q and 33.6 ps at I, against 9.9 and 9.8 ps from a 200 ohm source alone over the chain's own noise bandwidth of 215 GHz, and at ff 17.9 and 15.6 ps against 3.4 and 3.2 ps. The chain's noise bandwidth is set by its gain against frequency, which at this level is not limited near f0, so the chain's own noise over the whole band dominates; at ss the figure (120 ps) comes from a gain that the AC operating point does not share with the running buffer.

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
* the first inverter biased by the loop alone, the form of this cell, leaves no static error, and its OTA's tail of W 1, L 1 settled tt and ff in about 60 ns. With standard-threshold inverters the duty at ss moved about 0.35 % a millivolt of VCTL, four to eight times more than at tt and ff, because the first inverter's output did not reach the rails there, and the loop rang.

Each buffer draws about 0.85 mA, twice the line that the study left it, and a 200 ohm section then drops 0.17 V rather than the plan's 80 mV. At ss that left VDDB at about 1.35 V, where the extracted buffer did not square half the arm's amplitude (a ``signoff sim`` run of the sweep on the working tree before commit 246f9f4, with the 200 ohm section, not committed). The section is therefore 100 ohm, which drops about the plan's 85 mV. With the same twenty tiles its time constant halves to about 5 ns, about 10 dB at 100 MHz rather than 16. In the ripple bench the two sections gave 3.52 and 3.05 degrees at tt and 1.75 and 1.99 degrees at ff, and only the 100 ohm section gave a figure at ss (``signoff sim`` runs on the working tree before commit 246f9f4, not committed; the run of ``.ci/run`` at 89d9b96 gave the same 3.05 and 1.99), so the smaller drop mattered more than the lost attenuation, whose effect is hidden under the buffer's own sensitivity.

The two buffers and the detector take 105,674 um2, against the plan's 0.022 mm2 for them, so the block's area row cannot hold with these cells. The squarer is 13,021 um2, the buffer's twenty tiles 10,525 um2.
