import argparse
import importlib
import sys

from andros import AndrosError

# each module gives add_arguments(parser) and run(args)
COMMANDS = {
    "gmid": ("andros.gmid", "sweep the gm/ID tables in ngspice, or compare them with the committed ones"),
    "size": ("andros.sizing", "size the cells from the design file and write their netlists and benches"),
    "wiring": ("andros.wiring", "write a cell's wiring capacitances from its extracted netlist"),
    "characterise": ("andros.characterise", "run the extracted gyrator cells in ngspice and write their impedance tables"),
    "study": ("andros.study", "choose the trim, check the calibration and the budgets, and run the two arms"),
    "synth": ("andros.synth", "synthesise the NGD phase shifter from the design file's targets"),
    "threesource": ("andros.threesource", "compare the ideal shifter in sympy, scikit-rf and ngspice"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="andros")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for name, (module_name, help_text) in COMMANDS.items():
        module = importlib.import_module(module_name)
        sub = subparsers.add_parser(name, help=help_text)
        module.add_arguments(sub)
        sub.set_defaults(run=module.run)
    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (AndrosError, OSError) as error:
        print(f"andros {args.command}: {error}", file=sys.stderr)
        return 2
