"""Model report of reduced nets, as JSON and as text."""

from dataclasses import dataclass

import numpy as np

BAND_POINTS = 5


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


def net_record(net):
    return {
        "net": net.name,
        "driver": net.driver,
        "sinks": net.sinks,
        "lumped": net.lumped,
        "total_capacitance_fF": net.total_capacitance,
        "functions": [function_record(function) for function in net.functions],
    }


def json_document(nets, failures, run):
    """models.json: the nets that passed and the failures of those left out."""
    return {
        "run": run,
        "units": {"time": "ps", "capacitance": "fF", "resistance": "kOhm", "conductance": "mS"},
        "source": run["input"]["path"],
        "nets": [net_record(net) for net in nets],
        "failures": [dict(failure) for failure in failures],
    }


def _moment_text(function):
    if function.check is None:
        return "-"
    if function.check.passed:
        return f"pass ({function.check.kept})"
    return "FAIL"


def _band_text(function):
    band = function.band
    return "-" if band is None else f"{band.largest:.2e}"


def _dominant(function):
    poles = function.model.poles
    if poles.size == 0:
        return "-"
    pole = poles[np.argmin(np.abs(poles))]
    if abs(pole.imag) > 0:
        return f"{pole.real:.4g}{pole.imag:+.4g}i"
    return f"{pole.real:.4g}"


def text_table(nets):
    header = (
        f"{'net':<24} {'function':<20} {'order':>9} {'end':<9} {'moved':>5} {'dominant pole /ps':>20} {'moments':<10} {'band error':>10}"
    )
    lines = [header, "-" * len(header)]
    for net in nets:
        for function in net.functions:
            order = f"{function.order}/{function.order_asked}"
            moved = len(function.moved_poles) + len(function.moved_zeros)
            lines.append(
                f"{net.name:<24.24} {function.name:<20.20} {order:>9} {function.end:<9} {moved:>5} {_dominant(function):>20}"
                f" {_moment_text(function):<10} {_band_text(function):>10}"
            )
    return "\n".join(lines) + "\n"


def failure_text(failure):
    where = f"net {failure['net']}"
    if failure.get("function"):
        where += f", function {failure['function']}"
    return f"{where}: {failure['message']}"


def text_report(nets, failures, run):
    """report.txt: the run, one row a function, and the nets left out."""
    source = run["input"]
    lines = [
        f"run {run['id']}",
        f"command {run['command']}",
        f"input {source['path']} ({source['size_bytes']} bytes, modified {source['modified']})",
        "",
    ]
    text = "\n".join(lines) + "\n" + text_table(nets)
    text += (
        f"\nThe band error is the largest |H_model - H| at s = 0 and at {BAND_POINTS} points on the imaginary axis\n"
        "from the slowest to the fastest pole of the model, relative to the largest |H| there, with H from\n"
        "direct solves of the full network.\n"
    )
    if failures:
        names = sorted({failure["net"] for failure in failures})
        text += f"\nFailed nets ({len(names)}), left out of models.json\n\n"
        text += "".join(f"{failure_text(failure)}\n" for failure in failures)
    return text
