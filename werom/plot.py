"""Pole plots and step-response plots of reduced models, as PNG."""

from pathlib import Path

import numpy as np

from werom.pade import pade_model


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def _safe(name):
    return "".join(character if character.isalnum() or character in "-_." else "_" for character in name)


def pole_plot(net_name, function, path):
    """Poles of the Pade model before and after the partial Pade update, in GHz."""
    pyplot = _pyplot()
    before = pade_model(function.T, function.scale, function.s0).poles
    after = function.model.poles
    to_ghz = 1e3 / (2 * np.pi)

    figure, axes = pyplot.subplots(figsize=(6, 5))
    axes.axvline(0.0, color="0.6", linewidth=0.8)
    axes.scatter(np.real(before) * to_ghz, np.imag(before) * to_ghz, marker="x", s=40, label=f"PVL, {len(before)} poles")
    axes.scatter(np.real(after) * to_ghz, np.imag(after) * to_ghz, marker="o", s=30, facecolors="none", edgecolors="C3",
                 label=f"after the update, {len(function.moved_poles)} moved")
    axes.set_xlabel("Re p / 2π (GHz)")
    axes.set_ylabel("Im p / 2π (GHz)")
    axes.set_title(f"{net_name} {function.name}: order {function.order}, s0 = {function.s0 * to_ghz:.3g} GHz·2π")
    axes.legend(loc="best", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def step_plot(title, time, model, reference, path, slew=None):
    """The model's sink waveform against ngspice's, both normalised to the swing."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    axes.plot(time, reference, color="0.2", linewidth=1.6, label="ngspice, full network")
    axes.plot(time, model, color="C1", linestyle="--", linewidth=1.2, label="werom model")
    for level in (0.2, 0.5, 0.8):
        axes.axhline(level, color="0.8", linewidth=0.6)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("sink voltage / swing")
    axes.set_title(title + (f", input slew {slew:g} ps" if slew is not None else ""))
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def register(subparsers):
    parser = subparsers.add_parser("plot", help="pole plots and step-response plots (model against ngspice) as PNG")
    parser.add_argument("--spef", help="SPEF of the nets")
    parser.add_argument("--net", action="append", default=[], help="a net of the SPEF (repeatable)")
    parser.add_argument("--liberty", action="append", default=[], help="our Liberty, for the receiver pin capacitances it holds")
    parser.add_argument("--case", action="append", default=[], help="an RLC case file (repeatable)")
    parser.add_argument("--slew", type=float, default=None, help="input slew in ps (default: the step check's first)")
    parser.add_argument("--out", default="build", help="build folder; the plots go to OUT/plots")
    parser.set_defaults(handler=run)


def run(args):
    from werom import response, spef
    from werom.checks import steps
    from werom.errors import WeromError

    items = []
    if args.net:
        if not args.spef:
            raise WeromError("--net needs --spef")
        parsed = spef.read_spef(args.spef)
        caps, _ = steps.receiver_caps(parsed, args.net, args.liberty, args.out, 1)
        found, failures = steps.net_items(parsed, args.net, caps)
        if failures:
            raise WeromError("; ".join(verdict.failure for verdict in failures))
        items += found
    items += [steps.case_item(path) for path in args.case]
    if not items:
        raise WeromError("nothing to plot: give --net with --spef, or --case")

    folder = Path(args.out) / "plots"
    root = Path(args.out) / "plots" / "runs"
    written = []
    for item in items:
        prepared, verdict = steps.prepare(item)
        if verdict is not None:
            raise WeromError(f"{item.name}: {verdict.failure or verdict.reduction}")
        net_model, finals = prepared
        for function in net_model.functions:
            if function.end != "lumped":
                written.append(pole_plot(item.name, function, folder / f"poles_{_safe(item.name)}_{_safe(function.name)}.png"))
        slew = args.slew if args.slew is not None else item.slews[0]
        rise = response.ramp_for_slew(slew)
        stop = steps.window(net_model, item.circuit.sinks, rise)
        times, waves = steps.simulate(item, slew, stop, root)
        for sink in item.circuit.sinks:
            model = response.ramp(net_model.function(sink).model, times, rise)
            final = finals[sink] if finals[sink] != 0 else 1.0
            written.append(step_plot(f"{item.name} at {sink}", times, model / final, waves[sink] / final,
                                     folder / f"step_{_safe(item.name)}_{_safe(sink)}.png", slew))
    for path in written:
        print(f"wrote {path}")
    return 0
