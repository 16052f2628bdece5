"""werom reduce and werom run."""

import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from werom import reduce, report, spef
from werom.errors import WeromError
from werom.reduce import reduce_net

_REDUCE_FUNCTION = reduce.reduce_function.__code__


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


# reduction, one net a job

def _failed_function(error):
    # reduce_net does not say which function raised, so we read the name from
    # the frame of reduce_function in the traceback. The innermost one wins.
    found = None
    trace = error.__traceback__
    while trace is not None:
        if trace.tb_frame.f_code is _REDUCE_FUNCTION:
            found = trace.tb_frame.f_locals.get("name")
        trace = trace.tb_next
    return found


def _message(error, net_name):
    text = str(error) or type(error).__name__
    prefix = f"net {net_name}: "
    return text[len(prefix):] if text.startswith(prefix) else text


def _reduce(job):
    """(NetModel or None, failures) of one net."""
    circuit, order, s0, move_marginal = job
    try:
        net = reduce_net(circuit, order, s0, move_marginal)
    except (WeromError, np.linalg.LinAlgError) as error:
        failure = {"net": circuit.name, "function": _failed_function(error), "message": _message(error, circuit.name)}
        return None, [failure]
    failures = [
        {"net": net.name, "function": function.name, "message": "moment check failed: " + "; ".join(function.check.failures)}
        for function in net.functions
        if function.check is not None and not function.check.passed
    ]
    return (None if failures else net), failures


def reduce_all(circuits, order, s0, move_marginal, jobs):
    work = [(circuit, order, s0, move_marginal) for circuit in circuits]
    if jobs and jobs > 1 and len(work) > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(_reduce, work))
    else:
        outcomes = [_reduce(job) for job in work]
    nets = [net for net, _ in outcomes if net is not None]
    failures = [failure for _, found in outcomes for failure in found]
    return nets, failures


def run_command(args):
    start = time.monotonic()
    parsed = spef.read_spef(args.spef)
    names = args.net or parsed.net_names()
    pin_caps = liberty_pin_caps(args.liberty)
    pin_caps.update(parse_pin_caps(args.pin_cap))

    circuits = []
    missing = []
    failures = []
    for name in names:
        try:
            circuit, without = parsed.circuit(name, pin_caps)
        except WeromError as error:
            failures.append({"net": name, "function": None, "message": _message(error, name)})
            continue
        circuits.append(circuit)
        missing.extend(without)

    nets, reduced_failures = reduce_all(circuits, args.order, args.s0, args.move_marginal, args.jobs)
    position = {name: index for index, name in enumerate(names)}
    failures = sorted(failures + reduced_failures, key=lambda failure: position[failure["net"]])

    text = report.text_report(nets, failures)
    sys.stdout.write(text)
    if missing:
        print(f"note: {len(missing)} sink pins had no receiver capacitance and got 0 fF: " + " ".join(sorted(missing)[:20]))
    if args.out:
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        with open(out / "models.json", "w") as handle:
            json.dump(report.json_document(nets, failures, args.spef), handle, indent=1)
        (out / "report.txt").write_text(text)
        print(f"wrote {out / 'models.json'} and {out / 'report.txt'}")

    failed = sorted({failure["net"] for failure in failures})
    print(f"{len(nets)} nets reduced, {len(failed)} failed, in {time.monotonic() - start:.1f} s")
    if failed:
        lines = "".join(f"\n  {report.failure_text(failure)}" for failure in failures)
        raise WeromError(f"{len(failed)} of {len(names)} nets failed and are left out of the models:{lines}")
    return 0
