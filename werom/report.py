"""Model report of reduced nets, as JSON and as text."""

import math
import textwrap
from dataclasses import dataclass, field

import numpy as np

from werom.errors import WeromError

BAND_POINTS = 5
TABLE_GAP = "  "
TEXT_WIDTH = 110

# models.json states the unit of each field once, here
UNITS = {
    "numbers": "a complex value is [real, imaginary]",
    "s0_per_ps, poles_per_ps, zeros_per_ps, band_check.s_per_ps": "1/ps (rad/ps)",
    "residues": "1/ps for a sink's H, fF/ps for Yhat",
    "direct": "1 for a sink's H, fF for Yhat",
    "scale": "the moment m0 about s0 (l^T r): 1 for a sink's H, fF for Yhat",
    "T, T_hat": "ps (their eigenvalues are 1/(p - s0))",
    "elmore_ps": "ps",
    "total_capacitance_fF, receivers.capacitance_fF": "fF",
    "conductance_mS": "mS",
    "moment_check.compared.exact, model": "the unit of the function times ps^j",
    "band_check.full, band_check.model": "the unit of the function",
    "band_check.errors, largest_error, moment_check.last_error": "relative",
}


@dataclass
class BandComparison:
    """A model against direct solves of the full network at the points s (1/ps)."""

    s: np.ndarray
    full: np.ndarray
    model: np.ndarray

    @property
    def errors(self):
        size = np.max(np.abs(self.full))
        difference = np.abs(self.model - self.full)
        return difference / size if size > 0 else difference

    @property
    def largest(self):
        return float(np.max(self.errors))


@dataclass
class Receiver:
    """The capacitance a sink's receiver pin adds to the net, and where it came from."""

    sink: str
    key: str
    capacitance: float | None = None
    source: str | None = None
    reason: str | None = None


@dataclass
class NetInput:
    """What the report shows of a net apart from its models: driver, wire and receivers."""

    name: str
    driver: str | None = None
    driver_cell: str | None = None
    wire_capacitance: float | None = None
    receivers: list = field(default_factory=list)

    @property
    def pin_capacitance(self):
        if any(receiver.capacitance is None for receiver in self.receivers):
            return None
        return sum(receiver.capacitance for receiver in self.receivers)

    @property
    def total_capacitance(self):
        pins = self.pin_capacitance
        if pins is None or self.wire_capacitance is None:
            return None
        return self.wire_capacitance + pins


def band_points(model, count=BAND_POINTS):
    """s = 0 and count points on the imaginary axis from the slowest to the fastest pole."""
    magnitudes = np.abs(model.poles)
    magnitudes = magnitudes[magnitudes > 0]
    if magnitudes.size == 0:
        return np.array([0j])
    omega = np.unique(np.geomspace(magnitudes.min(), magnitudes.max(), count))
    return np.concatenate([[0j], 1j * omega])


def compare_band(model, reference, s0, count=BAND_POINTS):
    """The model against reference(sigma), the full function at s0 + sigma."""
    s = band_points(model, count)
    return BandComparison(s=s, full=np.asarray(reference(s - s0), dtype=complex), model=np.asarray(model(s), dtype=complex))


# figures of a model

def elmore_delay(model):
    """-m1 of the model about s = 0 in ps, the sum of k/p^2 over its poles.

    The poles and residues are those of H(s) itself, not of the shifted variable,
    so this holds about s = 0 whatever s0 the model was expanded at. The direct
    term adds to m0 only.
    """
    poles = np.asarray(model.poles, dtype=complex)
    if poles.size == 0:
        return 0.0
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(np.real(np.sum(np.asarray(model.residues, dtype=complex) / poles**2)))


def frequency_ghz(value):
    """|p|/2pi in GHz for p in rad/ps."""
    return abs(complex(value)) * 1e3 / (2 * math.pi)


def dominant_pole(model):
    """The slowest pole (smallest |p|), or None."""
    poles = np.asarray(model.poles)
    if poles.size == 0:
        return None
    return complex(poles[np.argmin(np.abs(poles))])


def pole_text(value):
    """A real value, or a complex one as its conjugate pair a +/- bi."""
    value = complex(value)
    if value.imag == 0:
        return f"{value.real:.4g}"
    return f"{value.real:.4g} +/- {abs(value.imag):.4g}i"


def compared_text(check):
    if check is None or not check.compared:
        return "none"
    last = check.compared[-1]["j"]
    return "m0" if last == 0 else f"m0..m{last}"


def moments_text(check):
    """kept 16, compared m0..m1: what the model matches, and which of those were compared one by one."""
    if check is None:
        return "no moment check (lumped)"
    return f"kept {check.kept}, compared {compared_text(check)}"


def _pairs(moves):
    # The update is real, so a complex move comes with its conjugate. We show the member with Im >= 0.
    return [(complex(old), complex(new)) for old, new in moves if complex(old).imag >= 0]


# models.json

def _complex_list(values):
    return [[float(np.real(v)), float(np.imag(v))] for v in values]


def function_record(function):
    model = function.model
    record = {
        "name": function.name,
        "kind": function.kind,
        "order_asked": function.order_asked,
        "order": function.order,
        "end": function.end,
        "s0_per_ps": function.s0,
        "scale": function.scale,
        "T": np.asarray(function.T).tolist(),
        "T_hat": np.asarray(function.T_hat).tolist(),
        "poles_per_ps": _complex_list(model.poles),
        "residues": _complex_list(model.residues),
        "direct": model.direct,
        "zeros_per_ps": _complex_list(model.zeros),
        "pole_classes": list(model.pole_classes),
        "moved_poles": [{"from": _complex_list([a])[0], "to": _complex_list([b])[0]} for a, b in function.moved_poles],
        "moved_zeros": [{"from": _complex_list([a])[0], "to": _complex_list([b])[0]} for a, b in function.moved_zeros],
    }
    if function.kind == "transfer":
        record["elmore_ps"] = elmore_delay(model)
    if function.kind == "driving_point":
        record["conductance_mS"] = function.conductance
    if function.check is not None:
        record["moment_check"] = {
            "passed": function.check.passed,
            "kept": function.check.kept,
            "failures": function.check.failures,
            "relations": {key: float(value) for key, value in function.check.relations.items()},
            "compared": function.check.compared,
            "last_error": function.check.last_error,
        }
    band = function.band
    if band is not None:
        record["band_check"] = {
            "s_per_ps": _complex_list(band.s),
            "full": _complex_list(band.full),
            "model": _complex_list(band.model),
            "errors": [float(error) for error in band.errors],
            "largest_error": band.largest,
        }
    return record


def net_record(net, net_input=None):
    record = {
        "net": net.name,
        "driver": net.driver,
        "sinks": net.sinks,
        "lumped": net.lumped,
        "total_capacitance_fF": net.total_capacitance,
    }
    if net_input is not None:
        record["receivers"] = [
            {"sink": receiver.sink, "key": receiver.key, "capacitance_fF": receiver.capacitance, "source": receiver.source}
            for receiver in net_input.receivers
        ]
    record["functions"] = [function_record(function) for function in net.functions]
    return record


def _nonfinite(value, path=""):
    if isinstance(value, dict):
        return [found for key, item in value.items() for found in _nonfinite(item, f"{path}.{key}" if path else key)]
    if isinstance(value, (list, tuple)):
        return [found for index, item in enumerate(value) for found in _nonfinite(item, f"{path}[{index}]")]
    if isinstance(value, float) and not math.isfinite(value):
        return [(path, value)]
    return []


def nonfinite_fields(record):
    """(function or None, field, value) of every NaN or infinite number in a net record."""
    found = [(None, path, value) for path, value in _nonfinite({key: item for key, item in record.items() if key != "functions"})]
    for function in record.get("functions", []):
        found += [(function["name"], path, value) for path, value in _nonfinite(function)]
    return found


def nonfinite_message(path, value):
    return f"models.json cannot hold {path} = {value}"


def json_document(nets, failures, run, inputs=None):
    """models.json: the nets that passed and the failures of those left out."""
    inputs = inputs or {}
    records = [net_record(net, inputs.get(net.name)) for net in nets]
    for record in records:
        bad = nonfinite_fields(record)
        if bad:
            function, path, value = bad[0]
            failure = {"net": record["net"], "function": function, "message": nonfinite_message(path, value)}
            raise WeromError(failure_text(failure))
    return {
        "run": run,
        "units": dict(UNITS),
        "source": run["input"]["path"],
        "nets": records,
        "failures": [dict(failure) for failure in failures],
    }


# report.txt

def _table(columns, rows):
    """Rows under a header and a rule, each column as wide as its widest cell; a header ending in > is right-aligned."""
    names = [name.rstrip(">") for name in columns]
    right = [name.endswith(">") for name in columns]
    widths = [max([len(name)] + [len(row[k]) for row in rows]) for k, name in enumerate(names)]

    def line(cells):
        text = TABLE_GAP.join(cell.rjust(width) if flush else cell.ljust(width) for cell, width, flush in zip(cells, widths, right))
        return text.rstrip()

    header = line(names)
    return [header, "-" * len(header), *(line(row) for row in rows)]


def _number(value, form=".4g"):
    return "-" if value is None else format(value, form)


def _orders(functions):
    reached = sorted({function.order for function in functions})
    if not reached:
        return "-"
    return str(reached[0]) if len(reached) == 1 else f"{reached[0]}..{reached[-1]}"


def _ends(functions):
    return ", ".join(dict.fromkeys(function.end for function in functions)) or "-"


def net_rows(order, reduced, failed, inputs, order_asked):
    rows = []
    for name in order:
        net = reduced.get(name)
        found = inputs.get(name) or NetInput(name)
        if net is not None:
            total, driver = net.total_capacitance, net.driver
            functions = net.functions
        else:
            total, driver = found.total_capacitance, found.driver
            functions = []
        rows.append([
            name, driver or "-", _number(total, ".2f"), _number(found.pin_capacitance if found.receivers else None, ".2f"),
            str(len(found.receivers)) if found.driver else (str(len(net.sinks)) if net is not None else "-"),
            str(order_asked) if order_asked is not None else "-", _orders(functions), _ends(functions),
            "failed" if name in failed else "ok",
        ])
    return _table(["net", "driver", "total fF>", "pins fF>", "sinks>", "asked>", "reached>", "end", "result"], rows)


def function_rows(nets):
    rows = []
    for net in nets:
        for function in net.functions:
            check = function.check
            dominant = dominant_pole(function.model)
            rows.append([
                net.name, function.name, f"{function.order}/{function.order_asked}", function.end,
                str(check.kept) if check is not None else "-", compared_text(check) if check is not None else "-",
                f"{elmore_delay(function.model):.3f}" if function.kind == "transfer" else "-",
                pole_text(dominant) if dominant is not None else "-",
                f"{frequency_ghz(dominant):.4g}" if dominant is not None else "-",
                str(len(function.moved_poles) + len(function.moved_zeros)),
                f"{function.band.largest:.2e}" if function.band is not None else "-",
            ])
    columns = ["net", "function", "order>", "end", "kept>", "compared", "Elmore ps>", "dominant pole 1/ps>", "GHz>",
               "moved>", "band error>"]
    return _table(columns, rows)


def receiver_rows(inputs):
    found = {}
    for net_input in inputs.values():
        for receiver in net_input.receivers:
            entry = found.setdefault(receiver.key, [receiver, 0])
            entry[1] += 1
    rows = [
        [key, _number(receiver.capacitance, ".3f"), receiver.source or "none", str(count)]
        for key, (receiver, count) in sorted(found.items())
    ]
    return _table(["receiver pin", "fF>", "source", "sinks>"], rows) if rows else []


def _move_lines(kind, moves):
    return [
        f"    moved {kind} {pole_text(old)}/ps ({frequency_ghz(old):.4g} GHz) to {pole_text(new)}/ps"
        for old, new in _pairs(moves)
    ]


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def net_details(name, net, net_input, failures):
    net_input = net_input or NetInput(name)
    lines = [name]
    if net_input.driver is not None:
        cell = f" ({net_input.driver_cell})" if net_input.driver_cell else ""
        summary = f"  driver {net_input.driver}{cell}, {_count(len(net_input.receivers), 'sink')}, wire {net_input.wire_capacitance:.2f} fF"
        if net_input.pin_capacitance is not None:
            summary += f", receiver pins {net_input.pin_capacitance:.2f} fF, total {net_input.total_capacitance:.2f} fF"
        lines.append(summary)
        sink_width = max(len(receiver.sink) for receiver in net_input.receivers) if net_input.receivers else 0
        key_width = max(len(receiver.key) for receiver in net_input.receivers) if net_input.receivers else 0
        for receiver in net_input.receivers:
            where = f"    {receiver.sink:<{sink_width}}  {receiver.key:<{key_width}}"
            if receiver.capacitance is None:
                lines.append(f"{where}  no pin capacitance")
            else:
                lines.append(f"{where}  {receiver.capacitance:7.3f} fF from {receiver.source}")
    if net is not None:
        for function in net.functions:
            text = f"  {function.name}: order {function.order} of {function.order_asked}, {function.end}, {moments_text(function.check)}"
            if function.check is not None and function.check.last_error is not None:
                text += f", m{function.check.kept} (the first not kept) differs by {function.check.last_error:.2g}"
            lines.append(text)
            lines += _move_lines("pole", function.moved_poles)
            lines += _move_lines("zero", function.moved_zeros)
    for failure in failures:
        where = f" in {failure['function']}" if failure.get("function") else ""
        lines.append(f"  failed{where}: {failure['message']}")
    return lines


def failure_text(failure):
    where = f"net {failure['net']}"
    if failure.get("function"):
        where += f", function {failure['function']}"
    return f"{where}: {failure['message']}"


def header_text(s0):
    point = "s0" if s0 is None else f"s0 ({s0:g}/ps in this run)"
    paragraphs = [
        "Capacitance is in fF and time in ps. Poles and zeros are in 1/ps, that is rad/ps, each with its frequency "
        "|p|/2pi in GHz beside it (0.1/ps is 15.92~GHz). A complex pole stands for its conjugate pair, written a~+/-~bi.",

        f"Every function is matched by moments about the expansion point {point}. kept is the count of moments the "
        "model matches by construction (2n~-~m for order n and m moved poles or zeros), and compared gives those of "
        "them that were also compared one by one with the full network. Elmore is -m1 of the sink's H about s~=~0, "
        "the sum of k/p^2 over the poles of the model. At s0~>~0 it is the model's own value, because only the "
        "moments about s0 are matched.",

        "The dominant pole is the slowest one (smallest |p|). moved counts the poles and zeros that the partial Pade "
        "update moved, and the details below give where to. The band error is the largest |H_model~-~H| at s~=~0 "
        f"and at {BAND_POINTS} points on the imaginary axis from the slowest to the fastest pole of the model, relative "
        "to the largest |H| there, with H from direct solves of the full network.",
    ]
    # ~ holds a formula together over the line breaks
    return "\n\n".join(textwrap.fill(paragraph, TEXT_WIDTH).replace("~", " ") for paragraph in paragraphs) + "\n"


def text_report(nets, failures, run, inputs=None, order=None, s0=None):
    """report.txt: the run, a table of nets, one row a function, receiver pins and the details of each net."""
    inputs = inputs or {}
    reduced = {net.name: net for net in nets}
    failed = {}
    for failure in failures:
        failed.setdefault(failure["net"], []).append(failure)
    names = list(dict.fromkeys([*inputs, *reduced, *failed]))

    source = run["input"]
    lines = [
        f"run {run['id']}",
        f"command {run['command']}",
        f"input {source['path']} ({source['size_bytes']} bytes, modified {source['modified']})",
        "",
        header_text(s0),
        "Nets",
        "",
        *net_rows(names, reduced, failed, inputs, order),
    ]
    if nets:
        lines += ["", "Functions", "", *function_rows(nets)]
    pins = receiver_rows(inputs)
    if pins:
        lines += ["", "Receiver pins", "", *pins]
    lines += ["", "Details", ""]
    for name in names:
        lines += net_details(name, reduced.get(name), inputs.get(name), failed.get(name, []))
        lines.append("")
    text = "\n".join(lines)
    if failures:
        text += f"\nFailed nets ({len(failed)}), left out of models.json\n\n"
        text += "".join(f"{failure_text(failure)}\n" for failure in failures)
    return text
