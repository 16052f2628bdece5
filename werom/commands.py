"""werom reduce and werom run."""

import difflib
import fcntl
import itertools
import json
import math
import os
import shlex
import socket
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from tqdm import tqdm

from werom import report, spef
from werom.errors import WeromError
from werom.reduce import reduce_net

LOCK_NAME = "werom.lock"
_run_counter = itertools.count(1)

FROM_LIBERTY = "our Liberty"
FROM_NGSPICE = "our ngspice"
FROM_OPTION = "--pin-cap"

NEAREST_NAMES = 5

S0_REASON = (
    "the expansion point must be zero or in the right half-plane, because the Lanczos operator needs G + s0 C "
    "nonsingular and moments about a point in the left half-plane are not what the model is matched to"
)

COMMANDS = {
    "reduce": (
        "reduce the nets of a SPEF file into models.json and report.txt",
        "Reduces every net of a SPEF file, or those named with --net, and writes models.json and report.txt into --out.",
        "build/reduce",
    ),
    "run": (
        "reduce a SPEF file and write the views of its nets (models.json and report.txt, and SDF with --verilog)",
        "Reduces the nets like werom reduce and writes models.json and report.txt into --out. With --verilog, --timing "
        "and --csm it also times the design with current-source drivers and writes DESIGN_CORNER.sdf, the Tcl of its sink "
        "slews and the record of every wire. The Verilog and plot views are not written by werom run yet.",
        "build/run",
    ),
}


def default_jobs():
    """The CPUs this process may run on, which a container or taskset can hold below the machine's count."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def register(subparsers):
    jobs = default_jobs()
    for name, (help_text, description, out) in COMMANDS.items():
        parser = subparsers.add_parser(name, help=help_text, description=description)
        parser.add_argument("spef", help="SPEF file of the nets")
        parser.add_argument("--order", type=int, default=8, metavar="N", help="Pade order asked for each function (default 8)")
        parser.add_argument("--s0", type=float, default=0.0, metavar="PER_PS",
                            help="expansion point in 1/ps, zero or positive (default 0)")
        parser.add_argument("--net", action="append", default=[], metavar="NAME",
                            help="reduce only this net, repeatable (default every net)")
        parser.add_argument("--liberty", action="append", default=[], metavar="FILE",
                            help="our Liberty, for the receiver pin capacitances it holds (repeatable)")
        parser.add_argument("--pin-cap", action="append", default=[], metavar="PIN=FF",
                            help="receiver pin capacitance in fF, by sink (u1:A), port or CELL/PIN, repeatable. "
                                 "Wins over --liberty and --measure-receivers")
        parser.add_argument("--measure-receivers", action="store_true",
                            help="measure the pin capacitance of every receiver cell that --liberty lacks with our own "
                                 "ngspice runs, cached in DIR/steps/receivers.json of --build")
        parser.add_argument("--build", default="build", metavar="DIR",
                            help="build folder of the receiver measurements (default build)")
        parser.add_argument("--move-marginal", action="store_true", help="also move marginal poles")
        parser.add_argument("--jobs", type=int, default=jobs, metavar="N",
                            help=f"worker processes (default {jobs}, the CPUs this process may run on)")
        parser.add_argument("--out", default=out, metavar="DIR", help=f"folder for models.json and report.txt (default {out})")
        if name == "run":
            parser.add_argument("--verilog", metavar="FILE", help="routed netlist of the SPEF's design, to time it and write SDF")
            parser.add_argument("--timing", metavar="FILE", help="timing settings (corner, order, input slews, output loads), TOML")
            parser.add_argument("--csm", metavar="FILE", help="current-source models of the corner's driver arcs (werom csm)")
        parser.set_defaults(handler=run_command)


def check_settings(args):
    if args.order < 1:
        raise WeromError(f"--order {args.order}: the order must be 1 or more")
    if not math.isfinite(args.s0):
        raise WeromError(f"--s0 {args.s0}: the expansion point must be a finite number")
    if args.s0 < 0:
        raise WeromError(f"--s0 {args.s0:g}: {S0_REASON}")
    if args.jobs < 1:
        raise WeromError(f"--jobs {args.jobs}: at least one worker is needed")


def parse_pin_caps(items):
    caps = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            caps[name] = float(value)
        except ValueError:
            raise WeromError(f"--pin-cap wants PIN=FF, got {item!r}") from None
        if not name or not math.isfinite(caps[name]) or caps[name] < 0:
            raise WeromError(f"--pin-cap wants a pin and a finite capacitance of 0 fF or more, got {item!r}")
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


# receiver pin capacitance

def receiver_key(sink, delimiter):
    """CELL/PIN of an instance pin, or the sink's own name for a port or a pin without a cell."""
    if sink.kind == "I" and sink.cell is not None:
        return f"{sink.cell}/{sink.name.rpartition(delimiter)[2]}"
    return sink.name


def net_inputs(parsed, names, args, say=print):
    """{net: report.NetInput}, each sink with its pin capacitance and where that came from.

    --pin-cap wins over our Liberty, and our Liberty over our own ngspice measurement.
    A sink that none of them covers keeps no capacitance and fails its net.
    """
    options = parse_pin_caps(args.pin_cap)
    liberty = liberty_pin_caps(args.liberty)
    delimiter = parsed.header["*DELIMITER"]

    inputs = {}
    for name in names:
        if name not in parsed.nets:
            inputs[name] = report.NetInput(name)
            continue
        net = parsed.nets[name]
        found = report.NetInput(name, driver=net.driver.name, driver_cell=net.driver.cell,
                                wire_capacitance=sum(element.value for element in net.capacitors))
        for sink in net.sinks:
            key = receiver_key(sink, delimiter)
            receiver = report.Receiver(sink.name, key)
            if sink.name in options or key in options:
                receiver.capacitance = options.get(sink.name, options.get(key))
                receiver.source = FROM_OPTION
            elif key in liberty:
                receiver.capacitance, receiver.source = liberty[key], FROM_LIBERTY
            elif key == sink.name:
                receiver.reason = f"it has no cell, give --pin-cap {sink.name}=FF"
            else:
                receiver.reason = "not in our Liberty, give --pin-cap or --measure-receivers"
            found.receivers.append(receiver)
        inputs[name] = found

    if args.measure_receivers:
        measure_receivers(inputs.values(), args.build, args.jobs, say)
    return inputs


def measure_receivers(inputs, build, jobs, say=print):
    """Our own ngspice measurement for every receiver that is still without a capacitance."""
    from werom import receivers

    waiting = [receiver for found in inputs for receiver in found.receivers
               if receiver.capacitance is None and receiver.key != receiver.sink]
    pins, refused = set(), {}
    for receiver in waiting:
        cell, _, pin = receiver.key.partition("/")
        try:
            receivers.side_levels(cell, pin)
        except WeromError as error:
            refused[receiver.key] = str(error)
            continue
        pins.add((cell, pin))

    measured = receivers.capacitances(sorted(pins), build, jobs, say=say)
    for receiver in waiting:
        if receiver.key in measured:
            receiver.capacitance, receiver.source, receiver.reason = measured[receiver.key], FROM_NGSPICE, None
        elif receiver.key in refused:
            receiver.reason = f"cannot be measured: {refused[receiver.key]}"


def missing_text(missing):
    """The sinks without a pin capacitance, grouped by the reason."""
    groups = {}
    for receiver in missing:
        name = receiver.sink if receiver.key == receiver.sink else f"{receiver.sink} ({receiver.key})"
        groups.setdefault(receiver.reason, []).append(name)
    return "; ".join(f"no pin capacitance for {', '.join(names)}: {reason}" for reason, names in groups.items())


def unknown_net_text(parsed, name):
    nearest = difflib.get_close_matches(name, parsed.net_names(), n=NEAREST_NAMES)
    if nearest:
        return f"{parsed.path}: no net {name}, the nearest names are {', '.join(nearest)}"
    return f"{parsed.path}: no net {name}, and no name in the file is close to it"


# run identity

def new_run_id():
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{stamp}-{os.getpid()}-{next(_run_counter)}"


def command_line(args):
    words = ["werom", args.command, args.spef, "--order", str(args.order), "--s0", repr(args.s0)]
    for option, values in (("--net", args.net), ("--liberty", args.liberty), ("--pin-cap", args.pin_cap)):
        for value in values:
            words += [option, value]
    if args.measure_receivers:
        words += ["--measure-receivers", "--build", str(args.build)]
    if args.move_marginal:
        words.append("--move-marginal")
    for option in ("verilog", "timing", "csm"):
        if getattr(args, option, None):
            words += [f"--{option}", str(getattr(args, option))]
    words += ["--jobs", str(args.jobs), "--out", str(args.out)]
    return shlex.join(words)


def run_record(args):
    try:
        status = os.stat(args.spef)
    except OSError as error:
        raise WeromError(f"{args.spef}: cannot read: {error.strerror}") from None
    modified = datetime.fromtimestamp(status.st_mtime, timezone.utc).isoformat(timespec="microseconds")
    return {
        "id": new_run_id(),
        "command": command_line(args),
        "host": socket.gethostname(),
        "input": {"path": str(args.spef), "size_bytes": status.st_size, "modified": modified},
    }


# lock on the out folder

def _process_start(pid):
    """Start time of a live process in clock ticks after boot, None when it is gone or a zombie."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    # a killed run whose parent has not reaped it yet stays behind as a zombie
    if fields[0] == "Z":
        return None
    return int(fields[19])


def _running(pid, start):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    if not Path("/proc/self/stat").exists():
        return True
    now = _process_start(pid)
    # the PID may since have gone to an unrelated process, so compare start times too
    return now is not None and (start is None or now == start)


class OutputLock:
    """Exclusive use of an out folder by one run, held in the file werom.lock.

    The file holds the run id, PID and host. A lock whose process has died on this
    host is taken over, so that a killed run does not block the folder.
    """

    def __init__(self, folder, run):
        self.folder = Path(folder)
        self.path = self.folder / LOCK_NAME
        self.run = run
        self.held = False

    def __enter__(self):
        self.acquire()
        return self

    def __exit__(self, *exception):
        self.release()

    def acquire(self):
        record = {
            "run": self.run["id"],
            "pid": os.getpid(),
            "start": _process_start(os.getpid()),
            "host": socket.gethostname(),
            "command": self.run["command"],
        }
        text = json.dumps(record) + "\n"
        for _ in range(20):
            try:
                handle = os.open(self.path, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o644)
            except FileExistsError:
                found, holder = self._holder()
                if holder is None or not self._stale(holder):
                    raise WeromError(self._refusal(holder)) from None
                self._take_over(found, holder)
                continue
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            self.held = True
            return
        raise WeromError(f"{self.path}: could not take the lock, it keeps changing hands")

    def release(self):
        if not self.held:
            return
        self.held = False
        _, holder = self._holder()
        if holder is not None and holder.get("run") == self.run["id"]:
            self.path.unlink(missing_ok=True)

    def _holder(self):
        """Text and contents of the lock file; a run that has just created it may not have written it yet."""
        for _ in range(10):
            try:
                text = self.path.read_text()
            except FileNotFoundError:
                return None, {}
            try:
                return text, json.loads(text)
            except json.JSONDecodeError:
                time.sleep(0.05)
        try:
            age = time.time() - self.path.stat().st_mtime
        except FileNotFoundError:
            return None, {}
        # a run killed between creating the file and writing it leaves it empty
        return text, ({} if age > 10 else None)

    def _stale(self, holder):
        if not isinstance(holder, dict) or "pid" not in holder:
            return True
        if holder.get("host") != socket.gethostname():
            return False
        return not _running(int(holder["pid"]), holder.get("start"))

    def _take_over(self, found, holder):
        # Two runs may find the same stale lock. The flock on the folder lets only
        # one of them remove it, and only while it still holds what both read.
        folder = os.open(self.folder, os.O_RDONLY)
        try:
            fcntl.flock(folder, fcntl.LOCK_EX)
            try:
                now = self.path.read_text()
            except FileNotFoundError:
                return
            if now == found:
                self.path.unlink()
                print(f"note: took over {self.path} of run {holder.get('run', '?')}, whose process is gone")
                if "pid" in holder:
                    for leftover in self.folder.glob(f".*.{holder['pid']}.tmp"):
                        leftover.unlink(missing_ok=True)
        finally:
            os.close(folder)

    def _refusal(self, holder):
        if not holder:
            return f"{self.folder} is being taken by another run ({self.path} is not written yet)"
        return (
            f"{self.folder} is in use by run {holder.get('run')} (PID {holder.get('pid')} on {holder.get('host')}):"
            f" {holder.get('command')}. Wait for it, or remove {self.path} if that run is gone"
        )


def write_atomically(path, write):
    """write(handle) into a temporary file beside path, renamed into place when complete."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, "w", encoding="utf-8") as handle:
            write(handle)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# reduction, one net a job

def _failed_function(error):
    return getattr(error, "function", None)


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


def progress_bar(total):
    """A bar on stderr while the nets are reduced, only when stderr is a terminal."""
    stream = sys.stderr
    shown = total > 1 and stream.isatty()
    return tqdm(total=total, desc="reducing", unit="net", file=stream, disable=not shown, leave=False, dynamic_ncols=True)


def reduce_all(circuits, order, s0, move_marginal, jobs):
    work = [(circuit, order, s0, move_marginal) for circuit in circuits]
    outcomes = [None] * len(work)
    with progress_bar(len(work)) as bar:
        if jobs and jobs > 1 and len(work) > 1:
            with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
                futures = {pool.submit(_reduce, job): index for index, job in enumerate(work)}
                for future in as_completed(futures):
                    outcomes[futures[future]] = future.result()
                    bar.update()
        else:
            for index, job in enumerate(work):
                outcomes[index] = _reduce(job)
                bar.update()
    nets = [net for net, _ in outcomes if net is not None]
    failures = [failure for _, found in outcomes for failure in found]
    return nets, failures


def finite_nets(nets, inputs):
    """The nets whose every number models.json can hold, and a failure for each of the others."""
    kept, failures = [], []
    for net in nets:
        bad = report.nonfinite_fields(report.net_record(net, inputs.get(net.name)))
        if bad:
            function, path, value = bad[0]
            failures.append({"net": net.name, "function": function, "message": report.nonfinite_message(path, value)})
        else:
            kept.append(net)
    return kept, failures


def run_command(args):
    start = time.monotonic()
    check_settings(args)
    # the timing settings add the output ports' loads, which the run record must show
    timed = timing_inputs(args)
    run = run_record(args)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with OutputLock(out, run):
        return _reduce_and_write(args, run, out, start, timed)


def timing_inputs(args):
    """(module, settings, csm) of werom run --verilog, or None when the run writes no timing views."""
    given = [getattr(args, name, None) for name in ("verilog", "timing", "csm")]
    if not any(given):
        return None
    if not all(given):
        raise WeromError("--verilog, --timing and --csm go together")
    from werom import driver, timing
    from werom.verilog_netlist import read_netlist

    modules = read_netlist(args.verilog)
    if len(modules) != 1:
        raise WeromError(f"{args.verilog} holds {len(modules)} modules; werom times one flat module")
    module = next(iter(modules.values()))
    settings = timing.read_settings(args.timing)
    csm = driver.load_csm(args.csm)
    if csm.corner != settings.corner:
        raise WeromError(f"{args.csm} is of corner {csm.corner}, the settings of {settings.corner}")
    if settings.order != args.order:
        raise WeromError(f"{args.timing} asks for order {settings.order}, the command line for {args.order}")
    for port, direction in module.ports.items():
        if direction == "output" and not any(item.split("=")[0] == port for item in args.pin_cap):
            args.pin_cap.append(f"{port}={settings.output_load:g}")
    return module, settings, csm


def split_models(parsed, names, inputs, args, corner, run, module):
    """{"min": (early, late), "max": (early, late)}, each a {net: models.json record}: the nets reduced
    again with every receiver pin at its charge before and after the middle of its input's swing,
    from our own ngspice runs. A receiver whose side inputs are not all tied is measured in each
    state they allow, and the min analysis takes its least charge, the max analysis its largest."""
    from werom import receivers, timing

    design = timing.read_design(module)
    states = {}
    for name in names:
        for receiver in inputs.get(name, report.NetInput(name)).receivers:
            if "/" not in receiver.key:
                continue
            instance_name = receiver.sink.rpartition(parsed.header["*DELIMITER"])[0]
            instance = module.instances.get(instance_name)
            if instance is None:
                raise WeromError(f"net {name}: sink {receiver.sink} is no instance of {module.name}")
            cell, pin = receiver.key.split("/")
            tied = {other: design.nets[net].level for other, net in instance.pins.items() if other != pin and net in design.nets}
            states[receiver.sink] = [(cell, pin, state) for state in receivers.receiver_states(cell, pin, tied)]
    split = receivers.split_capacitances([item for found in states.values() for item in found], args.build, corner, args.jobs)

    def pick(sink, analysis):
        values = [split[receivers.split_key(*item)] for item in states[sink]]
        return (min if analysis == "min" else max)(values, key=sum)

    found = {}
    for analysis in ("min", "max"):
        models = []
        for which in range(2):
            circuits = []
            for name in names:
                if name not in parsed.nets or any(receiver.capacitance is None for receiver in inputs[name].receivers):
                    continue
                caps = {receiver.sink: pick(receiver.sink, analysis)[which] if receiver.sink in states else receiver.capacitance
                        for receiver in inputs[name].receivers}
                try:
                    circuit, _ = parsed.circuit(name, caps)
                except WeromError:
                    continue
                circuits.append(circuit)
            nets, _ = reduce_all(circuits, args.order, args.s0, args.move_marginal, args.jobs)
            nets, _ = finite_nets(nets, inputs)
            document = report.json_document(nets, [], run, inputs)
            models.append({net["net"]: net for net in document["nets"]})
        found[analysis] = tuple(models)
    return found


def write_timing(found, document, out, split):
    """Time the design of found, write its SDF and Tcl views into out, and return (text, failures)."""
    from werom import sdf, timing

    module, settings, csm = found
    design = timing.read_design(module)
    timed = {}
    failures = []
    for analysis, (early, late) in split.items():
        timed[analysis], missed = timing.time_design(design, early, csm, settings, late=late)
        failures += [failure for failure in missed if failure not in failures]
    wires = timed["max"]
    entries = timing.entries(timed["max"], timed["min"])
    stem = out / f"{design.name}_{settings.corner}"
    header = {"VERSION": f"werom run {document['run']['id']}"}
    sdf.write_sdf(stem.with_suffix(".sdf"), design.name, entries, settings.corner, header)
    sdf.write_transitions(stem.with_suffix(".tcl"), entries)
    record = {"run": document["run"]["id"], "corner": settings.corner, "units": "ps",
              "wires": [{"driver": wire.driver, "load": wire.load, "edges": wire.edges} for wire in wires.values()]}
    write_atomically(stem.with_suffix(".wires.json"), lambda handle: json.dump(record, handle, indent=1, allow_nan=False))
    text = [f"Timing of {design.name} at {settings.corner}: {len(entries)} wires in {stem.with_suffix('.sdf')} "
            f"and {stem.with_suffix('.tcl')}, {len(failures)} nets left out"]
    return "\n".join(text), failures


def _reduce_and_write(args, run, out, start, timed=None):
    parsed = spef.read_spef(args.spef)
    # SPEF has no end marker, so a cut file can only show as a smaller count
    print(f"{parsed.net_count} nets read from {args.spef}")
    names = list(dict.fromkeys(args.net)) or parsed.net_names()
    inputs = net_inputs(parsed, names, args)

    circuits = []
    failures = []
    for name in names:
        if name not in parsed.nets:
            failures.append({"net": name, "function": None, "message": unknown_net_text(parsed, name)})
            continue
        missing = [receiver for receiver in inputs[name].receivers if receiver.capacitance is None]
        if missing:
            failures.append({"net": name, "function": None, "message": missing_text(missing)})
            continue
        caps = {receiver.sink: receiver.capacitance for receiver in inputs[name].receivers}
        try:
            circuit, _ = parsed.circuit(name, caps)
        except WeromError as error:
            failures.append({"net": name, "function": None, "message": _message(error, name)})
            continue
        circuits.append(circuit)

    nets, reduced_failures = reduce_all(circuits, args.order, args.s0, args.move_marginal, args.jobs)
    nets, unwritable = finite_nets(nets, inputs)
    position = {name: index for index, name in enumerate(names)}
    failures = sorted(failures + reduced_failures + unwritable, key=lambda failure: position[failure["net"]])

    text = report.text_report(nets, failures, run, inputs, order=args.order, s0=args.s0)
    document = report.json_document(nets, failures, run, inputs)
    try:
        write_atomically(out / "models.json", lambda handle: json.dump(document, handle, indent=1, allow_nan=False))
    except ValueError as error:
        raise WeromError(f"{out / 'models.json'}: {error}") from None
    timing_failures = []
    if timed is not None:
        split = split_models(parsed, names, inputs, args, timed[1].corner, run, timed[0])
        summary, timing_failures = write_timing(timed, document, out, split)
        text += "\n" + summary + "\n" + "".join(f"  {failure['net']}: {failure['message']}\n" for failure in timing_failures)
        print(summary)
    write_atomically(out / "report.txt", lambda handle: handle.write(text))
    print(f"wrote {out / 'models.json'} and {out / 'report.txt'} (run {run['id']})")
    if timing_failures:
        lines = "".join(f"\n  {failure['net']}: {failure['message']}" for failure in timing_failures)
        raise WeromError(f"{len(timing_failures)} nets could not be timed and are left out of the SDF:{lines}")

    failed = sorted({failure["net"] for failure in failures})
    print(f"{len(nets)} nets reduced, {len(failed)} failed, in {time.monotonic() - start:.1f} s")
    if failed:
        lines = "".join(f"\n  {report.failure_text(failure)}" for failure in failures)
        raise WeromError(f"{len(failed)} of {len(names)} nets failed and are left out of the models:{lines}")
    return 0
