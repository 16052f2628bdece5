"""werom reduce and werom run."""

import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from werom import report, spef
from werom.errors import WeromError
from werom.reduce import reduce_net


def register(subparsers):
    for name, help_text in (("reduce", "reduce the nets of a SPEF file"), ("run", "reduce a SPEF file and write every view into a folder")):
        parser = subparsers.add_parser(name, help=help_text)
        parser.add_argument("spef", help="SPEF file")
        parser.add_argument("--order", type=int, default=8, help="Pade order asked for (default 8)")
        parser.add_argument("--s0", type=float, default=0.0, help="expansion point in 1/ps (default 0)")
        parser.add_argument("--net", action="append", default=[], help="reduce only this net (repeatable)")
        parser.add_argument("--liberty", action="append", default=[], help="our Liberty, for receiver pin capacitances")
        parser.add_argument("--pin-cap", action="append", default=[], metavar="PIN=FF", help="receiver pin capacitance in fF, by pin name or CELL/PIN; wins over --liberty")
        parser.add_argument("--move-marginal", action="store_true", help="also move marginal poles")
        parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="worker processes")
        parser.add_argument("--out", default="build/run" if name == "run" else None, help="folder for the report")
        parser.set_defaults(handler=run_command)


def parse_pin_caps(items):
    caps = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            caps[name] = float(value)
        except ValueError:
            raise WeromError(f"--pin-cap wants PIN=FF, got {item!r}") from None
    return caps


def liberty_pin_caps(paths):
    """CELL/PIN -> fF of every input pin of our libraries."""
    from werom.characterise import liberty

    caps = {}
    for path in paths:
        for cell in liberty.read(path).cells:
            for pin in cell.pins:
                if pin.direction == "input":
                    caps[f"{cell.name}/{pin.name}"] = pin.capacitance
    return caps


def _reduce(job):
    circuit, order, s0, move_marginal = job
    return reduce_net(circuit, order, s0, move_marginal)


def run_command(args):
    start = time.monotonic()
    parsed = spef.read_spef(args.spef)
    names = args.net or parsed.net_names()
    pin_caps = liberty_pin_caps(args.liberty)
    pin_caps.update(parse_pin_caps(args.pin_cap))
    circuits = []
    missing = []
    for name in names:
        circuit, without = parsed.circuit(name, pin_caps)
        circuits.append(circuit)
        missing.extend(without)

    jobs = [(circuit, args.order, args.s0, args.move_marginal) for circuit in circuits]
    if args.jobs and args.jobs > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            nets = list(pool.map(_reduce, jobs))
    else:
        nets = [_reduce(job) for job in jobs]

    table = report.text_table(nets)
    sys.stdout.write(table)
    if missing:
        print(f"note: {len(missing)} sink pins had no receiver capacitance and got 0 fF: " + " ".join(sorted(missing)[:20]))
    failed = [(net.name, function.name) for net in nets for function in net.functions if function.check is not None and not function.check.passed]

    if args.out:
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        report.write_json(out / "models.json", nets, args.spef)
        (out / "report.txt").write_text(table)
        print(f"wrote {out / 'models.json'} and {out / 'report.txt'}")
    print(f"{len(nets)} nets reduced in {time.monotonic() - start:.1f} s")
    if failed:
        raise WeromError("moment check failed for " + ", ".join(f"{net}/{function}" for net, function in failed))
    return 0
