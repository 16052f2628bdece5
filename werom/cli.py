"""The werom command."""

import argparse
import importlib
import importlib.metadata
import sys

from werom.errors import WeromError

# each module adds its own subcommands with register(subparsers)
COMMAND_MODULES = [
    "werom.commands",
    "werom.extract",
    "werom.plot",
    "werom.characterise.command",
    "werom.checks.command",
    "werom.fieldsolve",
    "werom.cases",
]


def version():
    try:
        return importlib.metadata.version("werom")
    except importlib.metadata.PackageNotFoundError:
        return "unknown (not installed)"


def build_parser():
    parser = argparse.ArgumentParser(
        prog="werom",
        description="Reduced-order models of on-chip nets (PVL with the partial Pade update) and the driver cells behind them.",
    )
    parser.add_argument("--version", action="version", version=f"%(prog)s {version()}", help="print the version and exit")
    subparsers = parser.add_subparsers(dest="command", required=True, metavar="COMMAND", help="the command to run")
    for module_name in COMMAND_MODULES:
        module = importlib.import_module(module_name)
        module.register(subparsers)
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    try:
        status = args.handler(args)
    except WeromError as error:
        print(f"werom: error: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
