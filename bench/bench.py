"""werom reduce and the wire timing of werom run beside OpenSTA's prima and arnoldi, on one core (review case V4)."""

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
import tomllib
from contextlib import redirect_stdout
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import nets

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "sta" / "bench.tcl.tmpl"
WARM_TEMPLATE = ROOT / "sta" / "bench_warm.tcl.tmpl"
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

# wire timing of netbench as make timing runs it, paths from the project root
NETBENCH_SPEF = Path("tests/cases/netbench.spef")
NETBENCH_VERILOG = Path("tests/cases/netbench_routed.v")
NETBENCH_SETTINGS = Path("tests/cases/timing/netbench.toml")
OUR_LIBERTY = Path("liberty/werom_sg13g2_typ.lib")
CSM = Path("build/lib/typ/werom_sg13g2_typ.csm.json")
# the largest net of netbench, buf_8 driving eight receivers
WIRE_NET = "c1_n1"
# A warm drive or find_delays takes milliseconds, so these are repeated more often.
SHORT_REPEAT = 20
WIRE_TITLE = "Wire timing"
WIRE_FOLLOWS = "OpenSTA's prima on this kit"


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
    liberty: Path | None = None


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


def sta_script(case, calculator, folder, template=TEMPLATE, repeat=None):
    kind = "" if template == TEMPLATE else "-warm"
    script = folder / f"{case.name}-{calculator}{kind}.tcl"
    report = folder / f"{case.name}-{calculator}.rpt"
    text = template.read_text()
    for key, value in (("LIBERTY", case.liberty or kit_liberty()), ("VERILOG", case.verilog), ("TOP", case.top),
                       ("SPEF", case.spef), ("CALCULATOR", calculator), ("REPORT", report), ("REPEAT", repeat)):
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
    # werom finds its ngspice decks and Tcl templates beside the package
    parts = ("werom", "decks", "sta")
    if not all((target / part).exists() for part in parts):
        target.mkdir(parents=True, exist_ok=True)
        archive = subprocess.run(["git", "archive", sha, *parts], cwd=ROOT, capture_output=True, check=True).stdout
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


def milliseconds(value):
    if value is None or math.isnan(value):
        return "-"
    return f"{value * 1e3:.3f}" if value < 0.01 else f"{value * 1e3:.2f}" if value < 0.1 else f"{value * 1e3:.1f}"


def times(first, second):
    if first is None or second is None or math.isnan(first) or math.isnan(second) or second <= 0:
        return "-"
    share = first / second
    return f"{share:.0f}" if share >= 100 else f"{share:.1f}" if share >= 10 else f"{share:.2f}"


def wire_section(wire, context, apart=False):
    repeat = context["repeat"]
    lines = [WIRE_TITLE, ""]
    if apart:
        lines += [
            "This section was measured apart from the others, by",
            "",
            f"    {context['command']}",
            "",
            f"at {context['commit']},",
            f"{context['started']} on core {context['core']}, with a 1-minute load average of {context['load'][0]:.1f} at the start",
            f"and {os.getloadavg()[0]:.1f} at the end.",
            "",
        ]
    if "missing" in wire:
        return lines + [f"Not measured: {wire['missing']}.", ""]
    case = wire["case"]
    load = output_load()
    lines += [
        f"werom run times netbench ({case.nets} nets of our own layout) into SDF with the current-source drivers,",
        "as make timing does but on one core:",
        "",
        f"    werom run {NETBENCH_SPEF} --liberty {OUR_LIBERTY}",
        f"        --verilog {NETBENCH_VERILOG} --timing {NETBENCH_SETTINGS}",
        f"        --csm {CSM} --jobs 1 --out DIR",
        "",
        "The run measures the receivers in ngspice every time, because werom caches nothing of that.",
        "The reduction-only run leaves out --verilog, --timing and --csm and gives every output port its",
        f"{load:g} fF with --pin-cap, as --timing does from output_load_fF. OpenSTA runs sta/bench.tcl.tmpl on",
        f"{NETBENCH_VERILOG.name}, our Liberty and the same SPEF. Each figure is the median wall time of {repeat} runs.",
        "",
    ]

    timing, reduction, prima = wire["werom"]["timing"], wire["werom"]["reduction"], wire["sta"]["prima"]
    rows = [[label, seconds(run.wall, run.failed), seconds(prima.wall, prima.failed),
             "-" if run.failed or prima.failed else times(run.wall, prima.wall)]
            for label, run in (("werom run with timing", timing), ("werom run, reduction only", reduction))]
    lines += ["Whole process (s)", "", table(["run", "werom", "prima", "werom/prima"], rows), ""]
    if not timing.failed and not reduction.failed:
        added = timing.wall - reduction.wall
        lines += [f"The timing options add {added:.1f} s, {100 * added / timing.wall:.0f}% of the run.", ""]

    warm, sta = wire["warm"], wire["sta_warm"]
    if warm.get("error") or sta.get("error"):
        lines += ["The warm figures were not measured (see the failures below).", ""]
        return lines + wire_runs(wire)
    per_net = sta["seconds"] / case.nets
    edge = "rising" if warm["rising"] else "falling"
    lines += [
        "Warm (ms)",
        "",
        "After one more such run inside a Python process, werom's own calls are made again with the",
        f"arguments the run gave them, the median of {SHORT_REPEAT} for a drive and of {repeat} for the others.",
        "",
        f"- one drive: driver.drive of the arc into {WIRE_NET} (sg13g2_buf_8, eight receivers), {edge} input, early",
        "  receiver charge",
        f"- one net: the {warm['net_drives']} drives werom run makes for {WIRE_NET} (rise and fall, early and late receivers,",
        f"  {warm['analyses']} analyses), with every sink stitched and measured",
        f"- every net: time_design of all {warm['nets']} nets, once for each of the {warm['analyses']} analyses",
        "",
        f"OpenSTA's figure is sta::find_delays after sta::delays_invalid on the whole design, the median of {SHORT_REPEAT}",
        f"(sta/bench_warm.tcl.tmpl), and per net that time over the {case.nets} nets.",
        "",
    ]
    rows = [
        ["one drive", milliseconds(warm["warm"]["drive"]), milliseconds(per_net), times(warm["warm"]["drive"], per_net)],
        ["one net", milliseconds(warm["warm"]["net"]), milliseconds(per_net), times(warm["warm"]["net"], per_net)],
        ["every net", milliseconds(warm["warm"]["design"]), milliseconds(sta["seconds"]),
         times(warm["warm"]["design"], sta["seconds"])],
    ]
    lines += [table(["figure", "werom", "prima", "werom/prima"], rows), ""]

    stages = [
        ["receiver measurement in ngspice", warm["receivers"], "split_capacitances", warm["receiver_calls"]],
        ["reduction", warm["reduction"], "reduce_all", warm["reductions"]],
        ["wire timing", warm["timing"], "time_design", warm["analyses"]],
        ["  of which driver integration", warm["driving"], "driver.drive", warm["drives"]],
    ]
    rest = warm["whole"] - warm["receivers"] - warm["reduction"] - warm["timing"]
    stages.append(["reading, views and the rest", rest, "", ""])
    rows = [[label, seconds(value), f"{100 * value / warm['whole']:.0f}%", function, count]
            for label, value, function, count in stages]
    rows.append(["whole run after the imports", seconds(warm["whole"]), "100%", "cli.main", 1])
    lines += [
        "The timed run stage by stage (s)",
        "",
        "The same in-process run, with werom's functions clocked where werom run calls them.",
        "",
        table(["stage", "time", "share", "function", "calls"], rows),
        "",
    ]
    return lines + wire_runs(wire)


def wire_runs(wire):
    lines = []
    if wire.get("dmp"):
        count, against_dmp, against_arnoldi = wire["dmp"]
        lines += [f"On netbench, the {count} numbers of prima's path report differ from those of dmp_ceff_elmore by at most",
                  f"{against_dmp:.1e} and from arnoldi's by up to {against_arnoldi:.1e} (ns, pF)."]
        if against_dmp < 1e-4:
            lines += ["Our Liberty has no output_current tables either, so prima times its fallback here as well",
                      "(see OpenSTA's prima on this kit)."]
        lines.append("")

    rows = []
    runs = [(f"werom {label}", timing) for label, timing in wire["werom"].items()] + \
           [(f"sta {name}", timing) for name, timing in wire["sta"].items()]
    for label, timing in runs:
        rows.append([label, seconds(timing.wall, timing.failed), seconds(min(timing.walls) if timing.walls else None),
                     seconds(timing.cpu), f"{timing.peak_mb:.0f}"])
    lines += ["The runs of netbench, with cpu and peak MB as in Every run:", "",
              table(["run", "median", "min", "cpu", "peak MB"], rows), ""]

    failures = [f"- werom run {label}: {timing.message}" for label, timing in wire["werom"].items() if timing.failed]
    failures += [f"- OpenSTA {name}: {timing.message}" for name, timing in wire["sta"].items() if timing.failed]
    if wire["warm"].get("error"):
        failures.append(f"- werom warm: {wire['warm']['error']}")
    if wire["sta_warm"].get("error"):
        failures.append(f"- OpenSTA prima warm: {wire['sta_warm']['error']}")
    if failures:
        lines += ["Failures of netbench:", "", *failures, ""]
    return lines


def replace_section(path, section):
    """The report at path with its Wire timing section replaced by section, the rest left as it is."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"bench: {path} does not exist, so run the whole bench first")
    lines = path.read_text().split("\n")
    if WIRE_FOLLOWS not in lines:
        raise SystemExit(f"bench: {path} has no section {WIRE_FOLLOWS!r} to put Wire timing before")
    end = lines.index(WIRE_FOLLOWS)
    start = lines.index(WIRE_TITLE) if WIRE_TITLE in lines[:end] else end
    path.write_text("\n".join(lines[:start] + section + lines[end:]))


def write_report(path, context, cases, results, wire):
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

    lines += wire_section(wire, context)

    lines += [WIRE_FOLLOWS, "", *context["prima_note"], ""]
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


# wire timing

def netbench_case():
    spef = ROOT / NETBENCH_SPEF
    return Case("netbench", NETBENCH_SPEF, NETBENCH_VERILOG, "netbench", [], nets=spef.read_text().count("*D_NET"),
                liberty=OUR_LIBERTY)


def output_load():
    return float(tomllib.loads((ROOT / NETBENCH_SETTINGS).read_text()).get("output_load_fF", 0.0))


def wire_words(out, timed=True):
    """werom run of netbench, with the timing options or for the reduction alone."""
    words = [str(WEROM), "run", str(NETBENCH_SPEF), "--liberty", str(OUR_LIBERTY)]
    if timed:
        words += ["--verilog", str(NETBENCH_VERILOG), "--timing", str(NETBENCH_SETTINGS), "--csm", str(CSM)]
    else:
        # --timing puts the output load on every output port, so the reduction alone needs it given
        for port in (key for key in receiver_keys(ROOT / NETBENCH_SPEF) if "/" not in key):
            words += ["--pin-cap", f"{port}={output_load():g}"]
    return words + ["--jobs", "1", "--out", str(out)]


def wire_probe(out, repeat):
    """One werom run of netbench in this process with its stages clocked, then warm repeats of its
    work, printed as JSON. bench.py starts it in a child on the timed core."""
    import inspect

    from werom import cli, commands, driver, receivers, timing

    stages = {"split_capacitances": receivers, "reduce_all": commands, "time_design": timing, "drive": driver}
    originals = {name: getattr(module, name) for name, module in stages.items()}
    spent = dict.fromkeys(stages, 0.0)
    calls = {name: [] for name in stages}

    def clocked(name):
        def run(*args, **keywords):
            start = time.perf_counter()
            try:
                return originals[name](*args, **keywords)
            finally:
                spent[name] += time.perf_counter() - start
                calls[name].append(inspect.signature(originals[name]).bind(*args, **keywords))
        return run

    for name, module in stages.items():
        setattr(module, name, clocked(name))
    start = time.perf_counter()
    with redirect_stdout(sys.stderr):
        status = cli.main(wire_words(out)[1:])
    whole = time.perf_counter() - start
    for name, module in stages.items():
        setattr(module, name, originals[name])
    if status:
        sys.exit(status)

    analyses = calls["time_design"]
    if not analyses:
        sys.exit("Error: werom run called no time_design")
    design = analyses[0].arguments["design"]
    if WIRE_NET not in design.nets:
        sys.exit(f"Error: netbench has no net {WIRE_NET}")
    sinks = {timing.spef_pin(*load) for load in design.nets[WIRE_NET].loads}
    drives = [bound for bound in calls["drive"] if set(bound.arguments.get("sinks") or ()) == sinks]
    # time_design drives each incoming edge with the early receivers and then with the late ones
    pairs = list(zip(drives[0::2], drives[1::2]))
    if not drives or len(drives) % 2 or any(early.arguments["input_waveform"] is not late.arguments["input_waveform"]
                                            for early, late in pairs):
        sys.exit(f"Error: the drives of {WIRE_NET} do not come in early and late pairs")

    def median_seconds(work, count):
        times = []
        for _ in range(count):
            begin = time.perf_counter()
            work()
            times.append(time.perf_counter() - begin)
        return statistics.median(times)

    def one_drive():
        driver.drive(*drives[0].args, **drives[0].kwargs)

    def one_net():
        for early, late in pairs:
            first = driver.drive(*early.args, **early.kwargs)
            second = driver.drive(*late.args, **late.kwargs)
            for sink, wave in first.sinks.items():
                driver.measure(timing.stitch(wave, second.sinks[sink]))

    def every_net():
        for bound in analyses:
            timing.time_design(*bound.args, **bound.kwargs)

    with redirect_stdout(sys.stderr):
        warm = {"drive": median_seconds(one_drive, SHORT_REPEAT), "net": median_seconds(one_net, repeat),
                "design": median_seconds(every_net, repeat)}
    edge = driver.measure(drives[0].arguments["input_waveform"])
    json.dump({
        "whole": whole,
        "receivers": spent["split_capacitances"], "receiver_calls": len(calls["split_capacitances"]),
        "reduction": spent["reduce_all"], "reductions": len(calls["reduce_all"]),
        "timing": spent["time_design"], "analyses": len(analyses),
        "driving": spent["drive"], "drives": len(calls["drive"]),
        "nets": len(design.nets), "net_drives": len(drives), "rising": edge.rising,
        "warm": warm,
    }, sys.stdout)


def wire_warm(core, repeat, env, work):
    command = ["taskset", "-c", str(core), str(PYTHON), str(Path(__file__).resolve()),
               "--wire-probe", str(work / "out" / "netbench-warm"), "--repeat", str(repeat)]
    log = work / "logs" / "netbench-warm.log"
    result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    log.write_text(result.stderr)
    if result.returncode != 0:
        return {"error": failure_message(log, result.returncode)}
    return json.loads(result.stdout)


def sta_warm(case, core, work, stack):
    """Median seconds of find_delays over the whole design in a warm OpenSTA, or the failure."""
    script, _ = sta_script(case, "prima", work / "sta", WARM_TEMPLATE, SHORT_REPEAT)
    log = work / "logs" / f"{case.name}-sta-prima-warm.log"
    _, _, _, status = run_timed(sta_command(script, core), log, stack=stack)
    if status != 0:
        return {"error": failure_message(log, status)}
    found = re.search(r"^find_delays_us ([\d ]+)$", Path(log).read_text(), re.MULTILINE)
    if not found:
        return {"error": f"no find_delays_us line in {log}"}
    return {"seconds": statistics.median(int(word) for word in found.group(1).split()) / 1e6}


def wire_timing(core, repeat, env, work, stack):
    case = netbench_case()
    found = {"case": case, "werom": {}, "sta": {}, "warm": {}, "sta_warm": {}}
    if not (ROOT / CSM).exists():
        found["missing"] = f"no CSM file at {CSM} (make csm writes it)"
        return found
    for label, timed in (("timing", True), ("reduction", False)):
        print(f"netbench: werom run, {label}", flush=True)
        command = ["taskset", "-c", str(core), *wire_words(work / "out" / f"netbench-{label}", timed)]
        found["werom"][label] = repeat_timed(command, work / "logs" / f"netbench-werom-{label}.log", repeat, env)
    print("netbench: werom run and its work again in a warm process", flush=True)
    found["warm"] = wire_warm(core, repeat, env, work)
    for name in ("none",) + CALCULATORS:
        print(f"netbench: OpenSTA {name}", flush=True)
        script, _ = sta_script(case, name, work / "sta")
        found["sta"][name] = repeat_timed(sta_command(script, core), work / "logs" / f"netbench-sta-{name}.log",
                                          repeat, stack=stack)
    print("netbench: OpenSTA prima in a warm process", flush=True)
    found["sta_warm"] = sta_warm(case, core, work, stack)
    found["dmp"] = compare_with_dmp(case, work / "sta", core, stack)
    return found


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
    parser.add_argument("--only-wire", action="store_true",
                        help="measure the Wire timing section alone and put it into the report at --out, "
                             "leaving the other sections as they are")
    parser.add_argument("--wire-probe", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.wire_probe:
        wire_probe(args.wire_probe, args.repeat)
        return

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
        # git() strips the output, and with it the blank status column of the first line
        state = "working tree with local changes in " + ", ".join(line[2:].strip() for line in local.splitlines())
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

    if args.only_wire:
        wire = wire_timing(args.core, args.repeat, env, work, hard_stack)
        replace_section(args.out, wire_section(wire, context, apart=True))
        print(f"wrote the Wire timing section of {args.out}")
        return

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
    wire = wire_timing(args.core, args.repeat, env, work, hard_stack)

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
    write_report(args.out, context, cases, results, wire)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
