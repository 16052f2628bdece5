"""The werom check command: one subcommand a check."""

import importlib

CHECK_MODULES = [
    "werom.checks.layout",
    "werom.checks.extraction",
    "werom.checks.pending",
    "werom.checks.power",
    "werom.checks.tables",
    "werom.checks.yosys",
    "werom.checks.sta",
    "werom.checks.steps",
    "werom.checks.sdf",
    "werom.characterise.stamps",
]


def register(subparsers):
    parser = subparsers.add_parser("check", help="run one of werom's own checks")
    checks = parser.add_subparsers(dest="check", required=True)
    for module_name in CHECK_MODULES:
        importlib.import_module(module_name).register(checks)
