"""werom cases report: our RLC case files reduced, with poles, zeros, the update and band errors."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from werom import mna
from werom.errors import BreakdownError, UpdateError, WeromError
from werom.lanczos import ShiftedOperator, agreement, pvl
from werom.netlist import read_netlist
from werom.pade import DELTA, MARGINAL, UNSTABLE, classify, pade_model
from werom.reduce import DRIVING_POINT, reduce_function, written_pole_gate
from werom.tools.revision import revision

BAND_POINTS = 201
PAIR_TOLERANCE = 1e-12
DOUBLET_DISTANCE = 1e-6
AXIS_DISTANCE = 1e-9


@dataclass
class FunctionStudy:
    name: str
    kind: str
    order_asked: int
    order: int | None = None
    end: str | None = None
    before: object = None
    function: object = None
    failure: str | None = None
    error_before: float | None = None
    error_after: float | None = None
    conductance: float | None = None

    def unstable_before(self):
        return [p for p in self.before.poles if classify(p) == UNSTABLE] if self.before else []

    def marginal_before(self):
        return [p for p in self.before.poles if classify(p) == MARGINAL] if self.before else []

    def rhp_zeros_before(self):
        return [z for z in self.before.zeros if classify(z) == UNSTABLE] if self.before else []

    def unstable_after(self):
        return [p for p in self.function.model.poles if classify(p) == UNSTABLE]

    def rhp_zeros_after(self):
        return [z for z in self.function.model.zeros if classify(z) == UNSTABLE]


@dataclass
class CaseStudy:
    path: str
    circuit: object
    settings: object
    size: int
    band: np.ndarray
    functions: list = field(default_factory=list)


def band_points(low, high, count=BAND_POINTS):
    """Angular frequencies in 1/ps, linear from 0 and logarithmic otherwise."""
    if low == 0:
        return np.linspace(low, high, count)
    return np.geomspace(low, high, count)


def study_function(system, operator, b, l, name, kind, settings, s, conductance=None):
    study = FunctionStudy(name=name, kind=kind, order_asked=settings.order, conductance=conductance)
    s0 = settings.s0

    # reduce_function raises on a failed update, so we keep PVL's own matrix first
    def reference(sigma):
        return np.array([mna.solve_output(system, s0 + point, b, l) for point in np.atleast_1d(sigma)])

    try:
        lanczos = pvl(operator, operator.solve(b), l, min(settings.order, system.size), reference=reference)
    except BreakdownError as error:
        study.failure = f"PVL failed: {error}"
        return study
    study.order = lanczos.order
    study.end = lanczos.end
    study.before = pade_model(lanczos.T, lanczos.scale, s0)

    exact = mna.transfer(system, s, l, b)
    study.error_before = agreement(study.before(s), exact)
    try:
        function = reduce_function(system, operator, b, l, name, kind, settings.order, s0)
    except UpdateError as error:
        study.failure = f"update failed: {error}"
        return study
    except BreakdownError as error:
        study.failure = f"PVL failed: {error}"
        return study
    study.function = function
    study.error_after = agreement(function.model(s), exact)
    return study


def study_case(path, points=BAND_POINTS):
    circuit, settings = read_netlist(path)
    if settings.band is None:
        raise WeromError(f"{path}: no '* werom: band' directive, so there is no band to compare over")
    system = mna.assemble(circuit)
    band = band_points(*settings.band, points)
    s = 1j * band
    operator = ShiftedOperator(system.G, system.C, settings.s0)
    b_hat, y0 = mna.driving_point(system)

    case = CaseStudy(path=str(path), circuit=circuit, settings=settings, size=system.size, band=band)
    case.functions.append(study_function(system, operator, b_hat, system.l_y, DRIVING_POINT, "driving_point", settings, s, conductance=y0))
    for sink in circuit.sinks:
        case.functions.append(study_function(system, operator, system.b, system.outputs[sink], sink, "transfer", settings, s))
    return case


def gigahertz(omega):
    return abs(omega) / (2 * math.pi) * 1e3


def one_of_each_pair(values):
    """Real values, and each conjugate pair once with its upper member."""
    kept = []
    for value in values:
        value = complex(value)
        if abs(value.imag) <= PAIR_TOLERANCE * abs(value):
            kept.append((value, False))
        elif value.imag > 0:
            kept.append((value, True))
    return sorted(kept, key=lambda item: (abs(item[0].imag), item[0].real))


def complex_text(value, paired):
    if not paired:
        return f"{value.real:+.6e}"
    return f"{value.real:+.6e} +/- {value.imag:.6e}i ({gigahertz(value.imag):.3f} GHz)"


def _count(values):
    return "-" if values is None else str(len(values))


def _error(value):
    return "-" if value is None else f"{value:.2e}"


def summary_rows(cases):
    rows = []
    for case in cases:
        name = Path(case.path).stem
        for study in case.functions:
            done = study.function is not None
            if done:
                moved = f"{len(study.function.moved_poles)}/{len(study.function.moved_zeros)}"
                gate = "pass" if not written_pole_gate(study.function) else "FAIL"
                moments = "pass" if study.function.check.passed else "FAIL"
            else:
                moved = "failed" if study.before is not None else "-"
                gate = moments = "-"
            rows.append([
                name,
                study.name,
                f"{study.order if study.order is not None else '-'}/{study.order_asked}",
                _count(study.unstable_before() if study.before else None),
                _count(study.marginal_before() if study.before else None),
                _count(study.rhp_zeros_before() if study.before else None),
                moved,
                _count(study.unstable_after() if done else None),
                _count(study.rhp_zeros_after() if done else None),
                gate,
                moments,
                f"{_error(study.error_before)} {_error(study.error_after)}",
            ])
    return rows


SUMMARY_HEADER = [
    ("case", "", "<"),
    ("function", "", "<"),
    ("order", "reached/asked", ">"),
    ("unstable", "before", ">"),
    ("marginal", "before", ">"),
    ("RHP zeros", "before", ">"),
    ("moved", "poles/zeros", ">"),
    ("unstable", "after", ">"),
    ("RHP zeros", "after", ">"),
    ("gate", "", "<"),
    ("moments", "", "<"),
    ("band error", "PVL  updated", "<"),
]


def summary_table(cases):
    rows = summary_rows(cases)
    widths = [max([len(top), len(bottom)] + [len(row[k]) for row in rows]) for k, (top, bottom, _) in enumerate(SUMMARY_HEADER)]

    def line(cells):
        parts = []
        for cell, width, (_, _, align) in zip(cells, widths, SUMMARY_HEADER):
            parts.append(f"{cell:{align}{width}}")
        return "  ".join(parts).rstrip()

    lines = [line([top for top, _, _ in SUMMARY_HEADER]), line([bottom for _, bottom, _ in SUMMARY_HEADER])]
    lines.append("-" * len(lines[0]))
    lines += [line(row) for row in rows]
    return lines


def value_lines(label, values, note=None):
    lines = []
    for value, paired in one_of_each_pair(values):
        text = f"      {label} {complex_text(value, paired)}"
        remark = note(value) if note else None
        lines.append(f"{text}  [{remark}]" if remark else text)
    return lines


def doublet_note(zeros):
    """Marks a pole with a zero so close that the two nearly cancel."""
    def note(pole):
        if len(zeros) == 0:
            return None
        distance = np.min(np.abs(np.asarray(zeros) - pole)) / abs(pole)
        return f"a zero lies {distance:.1e} away, relative" if distance < DOUBLET_DISTANCE else None
    return note


def axis_note(zero):
    return f"Re z below {AXIS_DISTANCE:g} |z|" if zero.real < AXIS_DISTANCE * abs(zero) else None


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def function_section(study):
    title = study.name
    if study.kind == "driving_point":
        title += f" (driving point, Y(0) = {study.conductance:.6g} mS)"
    else:
        title += " (transfer from the driver)"
    lines = [f"  {title}"]
    if study.before is None:
        return lines + [f"    {study.failure}"]

    lines.append(f"    order asked {study.order_asked}, reached {study.order} ({study.end})")
    unstable, marginal, zeros = study.unstable_before(), study.marginal_before(), study.rhp_zeros_before()
    lines.append(
        f"    before the update: {plural(len(unstable), 'unstable pole')}, {plural(len(marginal), 'marginal pole')},"
        f" {plural(len(zeros), 'right-half-plane zero')}"
    )
    lines += value_lines("unstable pole", unstable, doublet_note(study.before.zeros))
    lines += value_lines("marginal pole", marginal)
    lines += value_lines("RHP zero     ", zeros, axis_note)
    if study.kind != "driving_point" and zeros:
        lines.append("    (zeros of a transfer function are reported and left)")

    if study.function is None:
        lines.append(f"    {study.failure}")
        lines.append(f"    band error of the PVL model before the update: {_error(study.error_before)}")
        return lines

    function = study.function
    lines.append(f"    moved {plural(len(function.moved_poles), 'pole')} and {plural(len(function.moved_zeros), 'zero')}")
    for what, moves in (("pole", function.moved_poles), ("zero", function.moved_zeros)):
        for original, target in moves:
            if original.imag < -PAIR_TOLERANCE * abs(original):
                continue
            paired = abs(original.imag) > PAIR_TOLERANCE * abs(original)
            lines.append(f"      {what} {complex_text(original, paired)} to {complex_text(target, paired)}")
    failing = written_pole_gate(function)
    if failing:
        lines.append(f"    gate Re p <= -delta |p| / 2: {plural(len(failing), 'written pole')} FAIL")
        lines += value_lines("failing pole ", failing)
    else:
        lines.append("    gate Re p <= -delta |p| / 2: every written pole passes")
    lines.append(
        f"    after the update: {plural(len(study.unstable_after()), 'unstable pole')},"
        f" {plural(len(study.rhp_zeros_after()), 'right-half-plane zero')}"
    )
    lines.append(f"    moment check: {function.check.summary()}")
    lines.append(f"    band error: {_error(study.error_before)} before the update, {_error(study.error_after)} after")
    return lines


def case_section(case):
    circuit, settings = case.circuit, case.settings
    low, high = settings.band
    lines = [
        f"Case {Path(case.path).stem} ({case.path})",
        f"  {case.size} unknowns; {len(circuit.resistors)} R, {len(circuit.capacitors)} C, {len(circuit.inductors)} L, {len(circuit.mutuals)} K",
        f"  driver {settings.driver}, sinks {' '.join(settings.sinks)}",
        f"  s0 {settings.s0:.6g} /ps ({gigahertz(settings.s0):.4g} GHz), order {settings.order}",
        f"  band {low:.6g} to {high:.6g} /ps ({gigahertz(low):.4g} to {gigahertz(high):.4g} GHz), {len(case.band)} points",
        "",
    ]
    for study in case.functions:
        lines += function_section(study) + [""]
    return lines


def report_text(cases, command):
    lines = [
        "RLC cases reduced by werom",
        "",
        f"Made by: {command}",
        f"Commit: {revision()}",
        "",
        "Poles and zeros are in 1/ps, and conjugate pairs are shown once. Classes and the gate use",
        f"delta = {DELTA:g}: a pole is unstable when Re p >= 0 and marginal when -delta |p| < Re p < 0, and a written",
        "pole passes the gate when Re p <= -delta |p| / 2. Yhat is the driving-point function (Y - Y(0))/s, so",
        "its right-half-plane zeros are the unstable poles of the input impedance 1/Y. The band error is the",
        "largest |H_model - H| over the band, relative to the largest |H| there, with H from direct solves of",
        "(G + sC) x = b. Moved counts poles and zeros one by one, a pair as two. An unstable pole is marked",
        f"when a zero lies within {DOUBLET_DISTANCE:g} of it, relative, and a zero when Re z is below {AXIS_DISTANCE:g} |z|.",
        "",
    ]
    lines += summary_table(cases) + [""]
    for case in cases:
        lines += case_section(case)
    return "\n".join(lines).rstrip() + "\n"


def run(args):
    cases = [study_case(path, args.points) for path in args.cases]
    command = "werom cases report " + " ".join(args.cases) + f" --out {args.out}"
    if args.points != BAND_POINTS:
        command += f" --points {args.points}"
    text = report_text(cases, command)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)

    failed = [f"{Path(case.path).stem}/{study.name}" for case in cases for study in case.functions if study.function is None]
    sys.stdout.write("\n".join(summary_table(cases)) + "\n")
    if failed:
        print(f"no model for {len(failed)} of {sum(len(case.functions) for case in cases)} functions: {' '.join(failed)}")
    print(f"wrote {out}")
    return 0


def register(subparsers):
    parser = subparsers.add_parser("cases", help="reduce our own RLC case files")
    commands = parser.add_subparsers(dest="cases_command", required=True)
    report = commands.add_parser("report", help="reduce case files and write a text report; failed reductions are reported, not raised")
    report.add_argument("cases", nargs="+", help="case files in our SPICE subset with werom directives")
    report.add_argument("--out", required=True, help="report file")
    report.add_argument("--points", type=int, default=BAND_POINTS, help=f"points of the band for the direct solves (default {BAND_POINTS})")
    report.set_defaults(handler=run)
