"""The werom command."""

import argparse
import importlib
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


def build_parser():
    parser = argparse.ArgumentParser(prog="werom")
    subparsers = parser.add_subparsers(dest="command", required=True)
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
