# ANDROS

ANDROS is a Python sizing tool that turns a phase target into a signed-off SKY130 block. Its first block, `quadgen`, makes 1.9 GHz quadrature clocks for a half-rate bang-bang CDR from a bandpass negative-group-delay phase shifter whose inductors are gyrator-C circuits. Only 1.8 V devices are used.

The tool synthesises the shifter's network from its phase target in sympy, sweeps its own gm/ID tables in ngspice, sizes each cell from the design file `design/quadgen.toml`, writes the cell netlists (`cells/`), the ngspice benches (`benches/`) and the Magic Tcl that draws each layout, and hands the result to sign-off.

## Set-up

The machine needs ngspice 45, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and the sign-off tool `signoff`, which the project needs and does not contain. Then, from the project's root:

    python3 -m pip install -e ".[test]"
    make          # tables, shifter synthesis, sizing, netlists and layouts from the design file
    make test     # the tool's tests

`andros synth design/quadgen.toml` prints the shifter's element values, A, |S21|, return loss and flatness, and writes a Touchstone file, a plot of phase and group delay, the ideal netlist and a report to `build/synth/` (`doc/engine.rst`). `make threesource` compares the ideal shifter at the NGD phase shifter paper's targets in sympy, scikit-rf and ngspice, in both forms.

`make wiring` extracts the laid-out gyrator with `signoff extract` and writes its wiring capacitances to `cells/gyrator.wiring.toml`, which the next sizing reads. `.ci/run` builds everything from a clean clone, checks that the committed generated files equal a fresh build, and runs `signoff run signoff/quadgen.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints.

## Status

| cell | state |
|---|---|
| equation engine | synthesis with ideal elements and with a lossy gyrator model, three-source check in both forms, faults gd_sign and role_swap caught |
| gyrator | sized, laid out, DRC, LVS and pex clean, bench on the extracted netlist at tt, ss and ff |
| shifter, refarm, sibuf, trimdac, detector, railfilt, quadgen | not built, listed in `signoff/pending` |

The engine's figures in `doc/engine.rst` are those that `make threesource` and `andros synth design/quadgen.toml` printed in the run of `.ci/run` on a clean clone of commit 028e84e (2026-12-21). At the NGD phase shifter paper's targets the three sources agree within 1.5e-11 degrees and 0.001 ps, and the gd_sign and role_swap faults are both caught.

The gyrator is sized for 25 nH at 1.9 GHz. In the sign-off run of `.ci/run` on a clean clone of commit 29edf3d (2026-12-20), its extracted cell gave at tt 26.1 nH, a Q of 7.2 and a supply current of 1.04 mA, with the least Re Z from 1.85 to 1.95 GHz at 37.6 ohm. `doc/gyrator.rst` gives every corner.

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
