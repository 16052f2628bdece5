"""werom reduce and werom run."""

import fcntl
import itertools
import json
import os
import shlex
import socket
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from werom import report, spef
from werom.errors import WeromError
from werom.reduce import reduce_net

LOCK_NAME = "werom.lock"
_run_counter = itertools.count(1)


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


# run identity

def new_run_id():
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{stamp}-{os.getpid()}-{next(_run_counter)}"


def command_line(args):
    words = ["werom", args.command, args.spef, "--order", str(args.order), "--s0", repr(args.s0)]
    for option, values in (("--net", args.net), ("--liberty", args.liberty), ("--pin-cap", args.pin_cap)):
        for value in values:
            words += [option, value]
    if args.move_marginal:
        words.append("--move-marginal")
    words += ["--jobs", str(args.jobs)]
    if args.out:
        words += ["--out", str(args.out)]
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
        with open(temporary, "w") as handle:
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
    run = run_record(args)
    if not args.out:
        return _reduce_and_write(args, run, None, start)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with OutputLock(out, run):
        return _reduce_and_write(args, run, out, start)


def _reduce_and_write(args, run, out, start):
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

    text = report.text_report(nets, failures, run)
    sys.stdout.write(text)
    if missing:
        print(f"note: {len(missing)} sink pins had no receiver capacitance and got 0 fF: " + " ".join(sorted(missing)[:20]))
    if out is not None:
        document = report.json_document(nets, failures, run)
        write_atomically(out / "models.json", lambda handle: json.dump(document, handle, indent=1))
        write_atomically(out / "report.txt", lambda handle: handle.write(text))
        print(f"wrote {out / 'models.json'} and {out / 'report.txt'} (run {run['id']})")

    failed = sorted({failure["net"] for failure in failures})
    print(f"{len(nets)} nets reduced, {len(failed)} failed, in {time.monotonic() - start:.1f} s")
    if failed:
        lines = "".join(f"\n  {report.failure_text(failure)}" for failure in failures)
        raise WeromError(f"{len(failed)} of {len(names)} nets failed and are left out of the models:{lines}")
    return 0
