# ANDROS

ANDROS is a Python sizing tool that turns a phase target into a signed-off SKY130 block. Its first block, `quadgen`, makes 1.9 GHz quadrature clocks for a half-rate bang-bang CDR from a bandpass negative-group-delay phase shifter whose inductors are gyrator-C circuits. Only 1.8 V devices are used.

The tool synthesises the shifter's network from its phase target in sympy, sweeps its own gm/ID tables in ngspice, sizes each cell from the design file `design/quadgen.toml` for the amplitude that it will carry, writes the cell netlists (`cells/`), the ngspice benches (`benches/`) and the Magic Tcl that draws each layout, characterises the extracted cells in ngspice, and hands the result to sign-off.

## Set-up

The machine needs ngspice 45, Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, the SKY130 PDK under `$PDK_ROOT` and the sign-off tool `signoff`, which the project needs and does not contain. Then, from the project's root:

    make          # installs the tool, then tables, shifter synthesis, sizing, netlists and layouts
    make test     # the guard-ring and dummy check of the layouts, then the tool's tests

`andros synth design/quadgen.toml` prints the shifter's element values, A, |S21|, return loss and flatness, and writes a Touchstone file, a plot of phase and group delay, the ideal netlist and a report to `build/synth/` (`doc/engine.rst`). `make threesource` compares the ideal shifter at the NGD phase shifter paper's targets in sympy, scikit-rf and ngspice, in both forms.

`andros size` also writes the squarer, the buffer and the detector (`cells/squarer.spice`, `cells/sibuf.spice`, `cells/detector.spice` and the buffer's decoupling tile `cells/decap.spice`) from the design file's `[squarer]`, `[sibuf]` and `[detector]`, and the buffer's sweep and ripple benches. `andros study` sets the detector's threshold by the SAR's own rule and writes the detector and noise benches (`doc/buffers.rst`).

`make wiring` extracts the laid-out gyrator cells with `signoff extract` and writes their wiring capacitances to `cells/gyrator_*.wiring.toml`, which the next sizing reads. `make characterise` runs the extracted cells in ngspice (AC and describing-function transients at tt, ss and ff) and writes `andros/tables/gyrator_*_z.csv`, and `make study` chooses the trim, checks the calibration decision and the budgets, runs the two arms at vin_pk and writes `doc/sizing_tables.rst` (`doc/sizing.rst`) and the decks of the sp and arms benches. `make layoutcheck` checks the guard rings and end dummies of every layout that holds gyrators with `andros/layoutcheck.py` in KLayout's Python. `.ci/run` builds everything from a clean clone, checks that the committed generated files equal a fresh build, and runs `signoff run signoff/quadgen.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Status

| cell | state |
|---|---|
| equation engine | synthesis with ideal elements and with a lossy gyrator model, three-source check in both forms, faults gd_sign and role_swap caught |
| gyrator_ngd, gyrator_tee | sized for their ports' amplitudes, laid out, DRC, LVS and pex clean, characterised, benches with inductance change and start-up rows met at tt, ss and ff |
| sizing study | impedance level, drive, trim steps with the passives' corners, detector threshold, current budget and the two arms at vin_pk with the extracted gyrators |
| shifter, refarm | laid out, DRC, LVS and pex clean, guard rings and dummies checked, sp bench printed (its stretch rows missed), arms rows met at tt, ss and ff |
| squarer, sibuf, detector | laid out, DRC, LVS and pex clean, sweep, ripple and detector benches at tt, ss and ff and a start bench at ss, -40 C and 1.62 V; the buffer squares at every corner, amplitude and crossing run but misses its four rows from the plan; the detector taps both nodes of the first NGD branch and decides on the right side of the threshold at every corner (`doc/buffers.rst`) |
| trimdac, railfilt, quadgen | not built, listed in `signoff/pending` |

The engine's figures in `doc/engine.rst` are those that `make threesource` and `andros synth design/quadgen.toml` printed in the run of `.ci/run` on a clean clone of commit 028e84e (2026-12-21). At the NGD phase shifter paper's targets the three sources agree within 1.5e-11 degrees and 0.001 ps, and the gd_sign and role_swap faults are both caught.

The two gyrator cells are sized for 39.52 nH (the NGD branches) and 22.40 nH (the tee) with IN divided by 0.16 ahead of both arms, so that each inductance stays within 1 % at its predicted amplitude. In the run of `.ci/run` on a clean clone of commit e7711d7 (2026-12-22), the cells' benches gave an inductance change of at most 0.48 % at that amplitude, and the trim, which covers the MIM's corners, sets the three gyrators at 3.26 mA at ss. In the same run the two arms on the extracted shifter and reference arm, biased at the study's codes, gave 89.96 degrees at f0 at tt and 88.64 to 92.07 degrees over the band at tt, ss and ff, with the four-edge phase within 0.019 degree of the transient's fundamental. The shifter's |S21| between R0 ports is -6.49 to -7.57 dB and its return loss 7.06 to 9.44 dB, so the stretch rows s21 and return_loss are missed. `doc/gyrator.rst`, `doc/sizing.rst` and `doc/shifter.rst` give every corner.

In the run of `.ci/run` on a clean clone of commit 42672fb (2026-12-22) the squarer, the buffer and the detector are DRC, LVS and pex clean. The squarer's first two inverters have low-threshold pfets, without which both squarers dropped most edges at ss, -40 C and 1.62 V. The buffer squares half to twice the arm's amplitude at tt, ss and ff and the arm's amplitude at ss, -40 C and 1.62 V, with 50.08 to 50.43 % duty at tt and 50.24 to 50.41 % at ff against 50 +/- 0.14 %, and two buffers draw 1.61 to 2.03 mA, so the four rows of the buffer from the plan are still pending. The detector taps each node of the first NGD branch through the least MIM, with a copy of the tap on each squarer's replica input, squares at tt, ss and ff and at ss, -40 C and 1.62 V, and decides on the right side of the threshold at each, so its three rows are met. The design file carries the buffers' and the taps' loads into the sizing and the study (`[loads]`, `doc/sizing.rst`), every arms row holds with them at the study's codes (89.96 degrees at tt), and the study's threshold of 75.33 degrees settles tt, ss and ff on codes 7, 14 and 1 in the study's decision table. On the extracted shifter the same rule settles tt and ff one code higher, where the arms read 90.86 degrees at f0 at tt in scratch runs of the arms deck at e7711d7, past the arms_phase_f0 row (`doc/sizing.rst`). `doc/buffers.rst` gives every figure. The run took 1,659 s: build 66 s, characterisation and study 633 s, tests 106 s, sign-off 827 s and the noise bench 18 s.

## Layout of the repository

| folder | contents |
|---|---|
| `andros/` | the tool, its templates and its gm/ID tables (generated) |
| `design/` | the design file |
| `cells/` | cell netlists written by the tool |
| `benches/` | ngspice decks that sign-off runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design-review table (reStructuredText) |
| `tests/` | tests, with inputs written here in `tests/cases/` and files from elsewhere in `tests/fixtures/` |

Built files go to `build/`, which is never committed.
