"""The werom command."""

import argparse
import importlib
import importlib.metadata
import sys

from werom.errors import WeromError

# Each module adds its own subcommands with register(subparsers). Only the module of
# the command being run is imported, because the others pull in scipy, matplotlib and
# the characterisation, so the line of each command in werom --help is kept here too.
COMMANDS = {
    "reduce": ("werom.commands", "reduce the nets of a SPEF file into models.json and report.txt"),
    "run": ("werom.commands", "reduce a SPEF file and write the views of its nets (models.json and report.txt, and SDF with --verilog)"),
    "extract": ("werom.extract", "write Magic's resistance extraction of a routed layout as SPEF"),
    "plot": ("werom.plot", "pole plots and step-response plots (model against ngspice) as PNG"),
    "characterise": ("werom.characterise.command", "characterise the driver cells at one corner in ngspice"),
    "views": ("werom.characterise.command", "Verilog views and a library of sample cells from a written Liberty"),
    "csm": ("werom.characterise.csm", "current-source models of every driver arc at one corner, from ngspice DC sweeps"),
    "drivers-report": ("werom.characterise.summary", "summary of the driver libraries: grids, unseen-point errors, kit medians"),
    "check": ("werom.checks.command", "run one of werom's own checks"),
    "fieldsolve": ("werom.fieldsolve", "capacitance per um of long wires from a 2-D field solve of the ITF stack"),
    "cases": ("werom.cases", "reduce our own RLC case files"),
    "study": ("werom.study.run", "the reference study: six reduction methods against ngspice, into reports/study.md"),
    "study-opensta": ("werom.study.opensta", "OpenSTA's delay calculators against ngspice on the sample nets' wires"),
}


def version():
    try:
        return importlib.metadata.version("werom")
    except importlib.metadata.PackageNotFoundError:
        return "unknown (not installed)"


def build_parser(command=None):
    """The werom parser, with every command module imported when command is None.

    Given a command, only its module is imported and registers its subcommands in
    full; every other command stands in the list with its help line alone.
    """
    parser = argparse.ArgumentParser(
        prog="werom",
        description="Reduced-order models of on-chip nets (PVL with the partial Pade update) and the driver cells behind them.",
    )
    parser.add_argument("--version", action="version", version=f"%(prog)s {version()}", help="print the version and exit")
    subparsers = parser.add_subparsers(dest="command", required=True, metavar="COMMAND", help="the command to run")
    wanted = COMMANDS[command][0] if command in COMMANDS else None
    registered = set()
    for name, (module_name, help_text) in COMMANDS.items():
        if module_name in registered:
            continue
        if command is None or module_name == wanted:
            importlib.import_module(module_name).register(subparsers)
            registered.add(module_name)
        else:
            subparsers.add_parser(name, help=help_text)
    return parser


def command_word(argv):
    """The command of a command line, or "" when it names none; top-level options take no value."""
    return next((word for word in argv if not word.startswith("-")), "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = build_parser(command_word(argv))
    args = parser.parse_args(argv)
    try:
        status = args.handler(args)
    except WeromError as error:
        print(f"werom: error: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
