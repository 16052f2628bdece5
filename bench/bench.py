"""werom reduce beside OpenSTA's prima and arnoldi, whole process on one core (review case V4)."""

import argparse
import json
import math
import os
import platform
import re
import resource
import shlex
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import nets

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "sta" / "bench.tcl.tmpl"
WARM = Path(__file__).with_name("warm.py")
GCD = ROOT / "tests" / "fixtures" / "gcd"
WEROM = ROOT / ".venv" / "bin" / "werom"
PYTHON = ROOT / ".venv" / "bin" / "python"

SHAPES = ("line", "tree")
SIZES = (1000, 10000, 100000, 300000)
ORDERS = (8, 16)
CALCULATORS = ("prima", "arnoldi")
PIN_CAP = 2.0
FIT_FROM = 10000
TARGET_NODES = 100000
TARGET_RATIO = 1.5
TARGET_GCD = 2.0
MIB = 1024 * 1024


def kit_liberty():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@dataclass
class Case:
    name: str
    spef: Path
    verilog: Path
    top: str
    pin_caps: list
    nodes: int | None = None
    nets: int = 1


@dataclass
class Timing:
    walls: list = field(default_factory=list)
    cpu: float = 0.0
    peak_mb: float = 0.0
    status: int = 0
    message: str = ""

    @property
    def wall(self):
        return statistics.median(self.walls) if self.walls else math.nan

    @property
    def failed(self):
        return self.status != 0


# inputs

def synthetic_cases(folder, sizes):
    folder.mkdir(parents=True, exist_ok=True)
    cases = []
    for shape in SHAPES:
        for size in sizes:
            name = f"{shape}_{size}"
            net = nets.build(shape, size)
            spef = folder / f"{name}.spef"
            verilog = folder / f"{name}.v"
            _write_if_changed(spef, nets.spef_text(name, net))
            _write_if_changed(verilog, nets.verilog_text(name, net))
            cases.append(Case(name, spef, verilog, name, [f"{nets.SINK_CELL}/{nets.SINK_PIN[0]}={PIN_CAP:g}"],
                              nodes=nets.node_count(net)))
    return cases


def _write_if_changed(path, text):
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


def gcd_case():
    spef = GCD / "gcd.spef"
    return Case("gcd", spef, GCD / "gcd.v", "gcd", [f"{key}={PIN_CAP:g}" for key in receiver_keys(spef)],
                nets=spef.read_text().count("*D_NET"))


def receiver_keys(spef):
    """CELL/PIN of every receiving instance pin and the name of every output port, from *CONN."""
    text = spef.read_text()
    delimiter = re.search(r"^\*DELIMITER\s+(\S)", text, re.MULTILINE).group(1)
    keys = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3:
            continue
        if words[0] == "*I" and words[2] == "I" and "*D" in words:
            cell = words[words.index("*D") + 1]
            keys.add(f"{cell}/{words[1].rpartition(delimiter)[2]}")
        elif words[0] == "*P" and words[2] == "O":
            keys.add(words[1])
    return sorted(keys)


# runs

def run_timed(command, log, env=None, stack=None):
    """Wall, CPU and peak memory of one process, taken from wait4."""

    def limit_stack():
        if stack is not None:
            resource.setrlimit(resource.RLIMIT_STACK, (stack, resource.getrlimit(resource.RLIMIT_STACK)[1]))

    with open(log, "w") as handle:
        start = time.perf_counter()
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT,
                                   preexec_fn=limit_stack)
        _, status, usage = os.wait4(process.pid, 0)
        wall = time.perf_counter() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    return wall, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024, process.returncode


def repeat_timed(command, log, repeat, env=None, stack=None):
    timing = Timing()
    for _ in range(repeat):
        wall, cpu, peak, status = run_timed(command, log, env, stack)
        timing.walls.append(wall)
        timing.cpu = cpu
        timing.peak_mb = max(timing.peak_mb, peak)
        timing.status = status
        if status != 0:
            timing.message = failure_message(log, status)
            break
    return timing


def failure_message(log, status):
    """The error line of a failed run, with the first item under it when it introduces a list."""
    if status < 0:
        return f"killed by signal {-status}"
    lines = [line.strip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    for position, line in enumerate(lines):
        if line.startswith(("werom: error", "Error", "Traceback")):
            if line.endswith(":") and position + 1 < len(lines):
                line += " " + lines[position + 1]
            return line[:400]
    return (lines[-1] if lines else f"exit status {status}")[:400]


def werom_command(case, order, core, out):
    command = ["taskset", "-c", str(core), str(WEROM), "reduce", str(case.spef), "--order", str(order), "--jobs", "1"]
    for item in case.pin_caps:
        command += ["--pin-cap", item]
    return command + ["--out", str(out)]


def sta_script(case, calculator, folder):
    script = folder / f"{case.name}-{calculator}.tcl"
    report = folder / f"{case.name}-{calculator}.rpt"
    text = TEMPLATE.read_text()
    for key, value in (("LIBERTY", kit_liberty()), ("VERILOG", case.verilog), ("TOP", case.top), ("SPEF", case.spef),
                       ("CALCULATOR", calculator), ("REPORT", report)):
        text = text.replace(f"@{key}@", str(value))
    script.write_text(text)
    return script, report


def sta_command(script, core):
    return ["taskset", "-c", str(core), "sta", "-no_splash", "-exit", str(script)]


def warm_times(case, order, core, repeat, env, log):
    command = ["taskset", "-c", str(core), str(PYTHON), str(WARM), str(case.spef), "--order", str(order), "--repeat", str(repeat)]
    for item in case.pin_caps:
        command += ["--pin-cap", item]
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    Path(log).write_text(result.stderr)
    if result.returncode != 0:
        return {"error": failure_message(log, result.returncode)}
    return json.loads(result.stdout)


def report_numbers(path):
    """Every number of an OpenSTA path report, in order."""
    if not Path(path).exists():
        return []
    return [float(word) for word in re.findall(r"-?\d+\.\d+", Path(path).read_text())]


# werom under test

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def werom_source(commit, source, folder):
    """Environment that runs the werom package of a commit or of a folder, or None for the working tree."""
    if source is not None:
        if not (source / "werom" / "__init__.py").exists():
            raise SystemExit(f"bench: {source} holds no werom package")
        return dict(os.environ, PYTHONPATH=str(source.resolve()))
    if commit is None:
        return None
    sha = git("rev-parse", commit)
    target = folder / sha
    if not (target / "werom").exists():
        target.mkdir(parents=True, exist_ok=True)
        archive = subprocess.run(["git", "archive", sha, "werom"], cwd=ROOT, capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(target)], input=archive, check=True)
    return dict(os.environ, PYTHONPATH=str(target))


# figures

def exponent(points):
    """k of t = a n^k by least squares on the logarithms."""
    points = [(math.log(n), math.log(t)) for n, t in points if t and not math.isnan(t)]
    if len(points) < 2:
        return math.nan
    mean_n = statistics.mean(n for n, _ in points)
    mean_t = statistics.mean(t for _, t in points)
    spread = sum((n - mean_n) ** 2 for n, _ in points)
    return sum((n - mean_n) * (t - mean_t) for n, t in points) / spread


def seconds(value, failed=False):
    if value is None or math.isnan(value):
        return "-"
    text = f"{value:.3f}" if value < 10 else f"{value:.2f}" if value < 100 else f"{value:.1f}"
    return text + ("!" if failed else "")


def ratio(first, second):
    if first.failed or second.failed or not first.walls or not second.walls:
        return "-"
    return f"{first.wall / second.wall:.2f}"


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    lines = ["  ".join(str(cell).rjust(width) if position else str(cell).ljust(width)
                       for position, (cell, width) in enumerate(zip(row, widths))).rstrip()
             for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def cpu_model():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.partition(":")[2].strip()
    except OSError:
        pass
    return platform.processor() or "unknown"


def write_report(path, context, cases, results):
    lines = [
        "werom beside OpenSTA: whole-process times on one core",
        "",
        f"Command:  {context['command']}",
        f"Commit:   {context['commit']}",
        f"Run:      {context['started']} on {platform.node()}, {cpu_model()}, core {context['core']} by taskset",
        f"Tools:    werom {context['werom']} on Python {platform.python_version()}, OpenSTA {context['sta']}",
        f"Liberty:  {kit_liberty()} (OpenSTA only)",
        f"Load:     1-minute load average {context['load'][0]:.1f} at the start and {os.getloadavg()[0]:.1f} at the end, "
        f"on {os.cpu_count()} cores",
        "",
        "Each tool runs as a whole process on the same SPEF and the same core, and the median wall time",
        f"of {context['repeat']} runs is given in seconds. werom runs as",
        "",
        "    werom reduce FILE --order N --jobs 1 --pin-cap KEY=2 ... --out DIR",
        "",
        f"with {PIN_CAP:g} fF on every receiver (sg13g2_inv_1/A on the generated nets, every CELL/PIN and output",
        "port of gcd). OpenSTA runs sta/bench.tcl.tmpl: read_liberty, read_verilog of a wrapper netlist",
        "(gcd.v for gcd), link_design, read_spef, set_delay_calculator, sta::find_delays, which computes",
        "every arc of the graph, and report_checks. The column sta read stops after read_spef. An",
        "exclamation mark means the run failed (see Failures).",
        "",
    ]

    header = ["case", "nodes", "werom o8", "werom o16"] + list(CALCULATORS) + ["sta read", "o8/prima", "o8/arnoldi", "o16/prima"]
    rows = []
    for case in cases:
        found = results[case.name]
        o8, o16 = found["werom"][8], found["werom"][16]
        rows.append([
            case.name, case.nodes or f"{case.nets} nets",
            seconds(o8.wall, o8.failed), seconds(o16.wall, o16.failed),
            *[seconds(found["sta"][name].wall, found["sta"][name].failed) for name in CALCULATORS],
            seconds(found["sta"]["none"].wall, found["sta"]["none"].failed),
            ratio(o8, found["sta"]["prima"]), ratio(o8, found["sta"]["arnoldi"]), ratio(o16, found["sta"]["prima"]),
        ])
    lines += ["Whole process (s)", "", table(header, rows), ""]

    header = ["case", "read"] + [f"o{order} per net" for order in ORDERS] + [f"o{order} all nets" for order in ORDERS]
    rows = []
    for case in cases:
        warm = results[case.name]["warm"]
        cells = [case.name, seconds(warm[ORDERS[0]].get("read_seconds"))]
        for key in ("mean_seconds", "total_seconds"):
            cells += [seconds(warm[order].get(key), _warm_ok(warm[order]) is None) for order in ORDERS]
        rows.append(cells)
    lines += [
        "werom in a warm worker (s)",
        "",
        "reduce_net alone, after the imports and one reduction of the smallest net, median of the runs.",
        "read is read_spef and the circuits of every net, once.",
        "",
        table(header, rows),
        "",
    ]

    lines += [
        "Growth with size",
        "",
        f"The exponent k of t = a n^k, fitted by least squares to the logarithms from {FIT_FROM:g} to {max(context['sizes']):g} nodes.",
        "",
    ]
    header = ["shape", "werom o8", "werom o16", "warm o8", "warm o16"] + list(CALCULATORS)
    rows = []
    for shape in SHAPES:
        chosen = [case for case in cases if case.name.startswith(shape + "_") and case.nodes >= FIT_FROM]
        cells = [shape]
        for order in ORDERS:
            cells.append(f"{exponent([(case.nodes, _ok(results[case.name]['werom'][order])) for case in chosen]):.2f}")
        for order in ORDERS:
            cells.append(f"{exponent([(case.nodes, _warm_ok(results[case.name]['warm'][order])) for case in chosen]):.2f}")
        for name in CALCULATORS:
            cells.append(f"{exponent([(case.nodes, _ok(results[case.name]['sta'][name])) for case in chosen]):.2f}")
        rows.append(cells)
    lines += [table(header, rows), ""]

    lines += ["Targets", ""]
    large = [case for case in cases if case.nodes and case.nodes >= TARGET_NODES]
    for case in large:
        o8, prima = results[case.name]["werom"][8], results[case.name]["sta"]["prima"]
        if o8.failed or prima.failed:
            verdict = "not measured, a run failed"
        else:
            share = o8.wall / prima.wall
            verdict = f"{share:.2f} times, {'met' if share <= TARGET_RATIO else 'not met'}"
        lines.append(f"- {case.name}: werom o8 at most {TARGET_RATIO:g} times prima: {verdict}")
    gcd = results.get("gcd")
    if gcd:
        o8 = gcd["werom"][8]
        verdict = "failed" if o8.failed else f"{o8.wall:.2f} s, {'met' if o8.wall < TARGET_GCD else 'not met'}"
        lines.append(f"- gcd, whole file at order 8 under {TARGET_GCD:g} s: {verdict}")
    lines.append("")

    lines += ["OpenSTA's prima on this kit", "", *context["prima_note"], ""]
    lines += ["Stack of OpenSTA", "", *context["stack_note"], ""]
    if context["stack_rows"]:
        lines += [table(["case"] + [f"{name} at {context['default_stack']}" for name in CALCULATORS], context["stack_rows"]), ""]

    failures = []
    for case in cases:
        found = results[case.name]
        for order in ORDERS:
            if found["werom"][order].failed:
                failures.append(f"- {case.name}, werom o{order}: {found['werom'][order].message}")
            warm = found["warm"][order]
            if warm.get("error"):
                failures.append(f"- {case.name}, warm o{order}: {warm['error']}")
            for net, message in sorted(warm.get("failures", {}).items()):
                failures.append(f"- {case.name}, warm o{order}, net {net}: {message[:300]}")
        for name in ("none",) + CALCULATORS:
            if found["sta"][name].failed:
                failures.append(f"- {case.name}, OpenSTA {name}: {found['sta'][name].message}")
    lines += ["Failures", "", *(failures or ["None."]), ""]

    header = ["case", "run", "median", "min", "cpu", "peak MB"]
    rows = []
    for case in cases:
        found = results[case.name]
        for label, timing in [(f"werom o{order}", found["werom"][order]) for order in ORDERS] + \
                             [(f"sta {name}", found["sta"][name]) for name in ("none",) + CALCULATORS]:
            rows.append([case.name, label, seconds(timing.wall, timing.failed), seconds(min(timing.walls) if timing.walls else None),
                         seconds(timing.cpu), f"{timing.peak_mb:.0f}"])
    lines += ["Every run", "", "cpu is user and system time of the last run, peak MB its largest resident set.", "",
              table(header, rows), ""]
    Path(path).write_text("\n".join(lines))


def _ok(timing):
    return None if timing.failed else timing.wall


def _warm_ok(warm):
    return None if warm.get("error") or warm.get("failures") else warm.get("mean_seconds")


# prima's fallback and the stack

def compare_with_dmp(case, folder, core, stack):
    """Largest difference between the path reports of prima and of dmp_ceff_elmore, in ns."""
    script, report = sta_script(case, "dmp_ceff_elmore", folder)
    run_timed(sta_command(script, core), folder / f"{case.name}-dmp_ceff_elmore.log", stack=stack)
    prima = report_numbers(folder / f"{case.name}-prima.rpt")
    dmp = report_numbers(report)
    arnoldi = report_numbers(folder / f"{case.name}-arnoldi.rpt")
    if not prima or len(prima) != len(dmp):
        return None
    against_dmp = max(abs(first - second) for first, second in zip(prima, dmp))
    against_arnoldi = max((abs(first - second) for first, second in zip(prima, arnoldi)), default=math.nan) \
        if len(arnoldi) == len(prima) else math.nan
    return len(prima), against_dmp, against_arnoldi


def stack_text(limit):
    return "unlimited" if limit == resource.RLIM_INFINITY else f"{limit // MIB} MiB"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "bench.txt")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "bench")
    parser.add_argument("--core", type=int, default=4, help="the one core of every timed run (default 4)")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--sizes", type=int, nargs="+", default=list(SIZES))
    parser.add_argument("--no-gcd", action="store_true")
    parser.add_argument("--commit", help="time werom as of this commit, from a git archive, instead of the working tree")
    parser.add_argument("--source", type=Path, help="time the werom package in this folder instead of the working tree")
    args = parser.parse_args()

    work = args.work.resolve()
    for folder in ("nets", "sta", "out", "logs", "src"):
        (work / folder).mkdir(parents=True, exist_ok=True)
    env = werom_source(args.commit, args.source, work / "src")
    default_stack, hard_stack = resource.getrlimit(resource.RLIMIT_STACK)
    sta_version = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()

    head = git("rev-parse", "HEAD")
    measured = git("rev-parse", args.commit) if args.commit else head
    local = git("status", "--porcelain", "--", "werom", "bench", "sta", "pyproject.toml")
    if args.source:
        state = f"werom from {args.source}, not from the commit"
    elif args.commit:
        state = f"werom from a git archive of {measured}"
    elif local:
        state = "working tree with local changes in " + ", ".join(line[3:] for line in local.splitlines())
    else:
        state = "clean working tree"
    words = ["bench/bench.py"] + sys.argv[1:]
    context = {
        "command": f"make bench ({shlex.join(words)})" if os.environ.get("MAKELEVEL") else shlex.join(words),
        "commit": f"{measured} ({state})",
        "started": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "load": os.getloadavg(),
        "core": args.core,
        "repeat": args.repeat,
        "sizes": args.sizes,
        "werom": subprocess.run([str(PYTHON), "-c", "import werom; print(werom.__version__)"], capture_output=True, text=True,
                                env=env, cwd=ROOT).stdout.strip() or "?",
        "sta": sta_version,
        "default_stack": stack_text(default_stack),
    }

    print(f"generating nets into {work / 'nets'}", flush=True)
    cases = synthetic_cases(work / "nets", args.sizes)
    if not args.no_gcd:
        cases.append(gcd_case())

    results = {}
    for case in cases:
        found = results[case.name] = {"werom": {}, "warm": {}, "sta": {}}
        for order in ORDERS:
            print(f"{case.name}: werom order {order}", flush=True)
            found["werom"][order] = repeat_timed(werom_command(case, order, args.core, work / "out" / f"{case.name}-o{order}"),
                                                 work / "logs" / f"{case.name}-werom-o{order}.log", args.repeat, env)
            found["warm"][order] = warm_times(case, order, args.core, args.repeat, env, work / "logs" / f"{case.name}-warm-o{order}.log")
        for name in ("none",) + CALCULATORS:
            print(f"{case.name}: OpenSTA {name}", flush=True)
            script, _ = sta_script(case, name, work / "sta")
            found["sta"][name] = repeat_timed(sta_command(script, args.core), work / "logs" / f"{case.name}-sta-{name}.log",
                                              args.repeat, stack=hard_stack)

    # prima against its table fallback, and each calculator once at the default stack
    prima_note = []
    for case in cases:
        if case.name != "gcd" and case.nodes != 10000:
            continue
        compared = compare_with_dmp(case, work / "sta", args.core, hard_stack)
        if compared:
            count, against_dmp, against_arnoldi = compared
            prima_note.append(f"On {case.name}, the {count} numbers of prima's path report differ from those of dmp_ceff_elmore "
                              f"by at most {against_dmp:.1e} and from arnoldi's by up to {against_arnoldi:.1e} (ns, pF).")
    prima_note += [
        "OpenSTA's prima needs output waveforms (CCS output_current tables) of the driving cell. The kit's Liberty",
        "holds NLDM tables only, so prima fails its argument check on every arc and hands the arc to its table",
        "calculator, dmp_ceff_elmore, which reduces each net to a pi model and Elmore delays. The prima column",
        "therefore times that fallback, not a PRIMA reduction.",
    ]

    stack_rows = []
    if default_stack != resource.RLIM_INFINITY:
        for case in cases:
            if case.name == "gcd":
                continue
            cells = [case.name]
            for name in CALCULATORS:
                script, _ = sta_script(case, name, work / "sta")
                _, _, _, status = run_timed(sta_command(script, args.core), work / "logs" / f"{case.name}-sta-{name}-stack.log",
                                            stack=default_stack)
                cells.append("ok" if status == 0 else "killed by SIGSEGV" if status == -11 else f"status {status}")
            stack_rows.append(cells)
    context["stack_rows"] = stack_rows
    context["stack_note"] = [
        f"Every timed OpenSTA run has its stack limit raised from {stack_text(default_stack)} to {stack_text(hard_stack)} (setrlimit, as",
        "ulimit -s unlimited does), because the recursive pi-model reduction behind prima overflows 8 MiB from",
        "1e5 nodes. The table gives one run of each calculator at the default limit.",
    ]
    context["prima_note"] = prima_note

    args.out.parent.mkdir(parents=True, exist_ok=True)
    write_report(args.out, context, cases, results)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
