"""Decks from the templates in decks/, run in ngspice, with results in ps, fF, fJ and mW."""

import string
from dataclasses import dataclass
from pathlib import Path

from werom.errors import SimulationError, WeromError
from werom.tools import ngspice

DECKS = Path(__file__).resolve().parents[2] / "decks"
# We compared these options with a run at reltol 1e-6 and a largest step of a thousandth
# of the input ramp, on sg13g2_inv_4 at typ with a rising output and 1263 ps input slew.
# Delays agree within 0.01%. Slews come out 0.17% high at 1200 fF but 0.26% high at 432 fF.
OPTIONS = "klu method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16 abstol=1e-12"
STEPS = 40
LEAD_PS = 10.0
POWER, GROUND = "VDD", "VSS"

PS = 1e-12
FF = 1e-15


def _seconds(ps):
    return f"{ps * PS:.12g}"


class Template:
    """A deck template whose lines between '*@ each point' and '*@ end' repeat once a point."""

    def __init__(self, name):
        path = DECKS / f"{name}.sp.tmpl"
        if not path.is_file():
            raise WeromError(f"no deck template {path}")
        text = path.read_text()
        head, marker, rest = text.partition("*@ each point\n")
        each, end, tail = rest.partition("*@ end\n")
        if not marker or not end:
            raise WeromError(f"{path} has no '*@ each point' ... '*@ end' section")
        self.path = path
        self.parts = [string.Template(part) for part in (head, each, tail)]

    def fill(self, common, points):
        try:
            head, each, tail = self.parts
            body = [each.substitute(common, **point, k=k) for k, point in enumerate(points)]
            return head.substitute(common) + "".join(body) + tail.substitute(common)
        except (KeyError, ValueError) as error:
            raise WeromError(f"{self.path}: no value for {error}") from None


@dataclass
class Setup:
    """What every deck of one cell at one corner shares."""

    cell: object
    corner: object
    netlist: Path
    ports: list
    thresholds: object

    def __post_init__(self):
        missing = [port for port in (POWER, GROUND, *self.cell.inputs, *self.cell.outputs) if port not in self.ports]
        if missing:
            raise WeromError(f"{self.netlist}: .subckt {self.cell.name} has no port {', '.join(missing)}")

    @staticmethod
    def node(port):
        return port.lower()

    def common(self):
        return {
            "cell": self.cell.name,
            "corner": self.corner.name,
            "models": str(ngspice.models_file()),
            "section": self.corner.section,
            "netlist": str(Path(self.netlist).resolve()),
            "temp": f"{self.corner.temp:g}",
            "vdd": f"{self.corner.vdd:g}",
            "options": OPTIONS,
            "ports": " ".join(self.node(port) for port in self.ports),
            "supplies": f"vvdd {self.node(POWER)} 0 {self.corner.vdd:g}\nvvss {self.node(GROUND)} 0 0",
        }

    def side_inputs(self, driven, levels):
        return "\n".join(f"vside_{self.node(pin)} {self.node(pin)} 0 {self.corner.vdd * levels[pin]:g}"
                         for pin in self.cell.inputs if pin != driven)

    def ramp(self, slew, edge):
        """The input ramp's full length in ps for a table slew in ps."""
        t = self.thresholds
        lower, upper = (t.lower_rise, t.upper_rise) if edge == "rise" else (t.lower_fall, t.upper_fall)
        return slew * t.derate / ((upper - lower) / 100)

    def edge_volts(self, edge):
        return (0.0, self.corner.vdd) if edge == "rise" else (self.corner.vdd, 0.0)

    def edge_point(self, slew, edge, window, load=None):
        """The source, window and load entries of one point; window is the time after the ramp in ps."""
        length = self.ramp(slew, edge)
        stop = LEAD_PS + length + window
        before, after = self.edge_volts(edge)
        point = {
            "v_before": f"{before:g}", "v_after": f"{after:g}",
            "t_start": _seconds(LEAD_PS), "t_end": _seconds(LEAD_PS + length),
            "t_stop": _seconds(stop), "t_last": _seconds(stop * (1 - 1e-6)), "t_max": _seconds(stop / STEPS), "t_step": _seconds(stop / STEPS / 10),
        }
        if load is not None:
            point["load"] = f"{load * FF:.12g}"
        return point


def _thresholds(setup, input_edge, output_edge):
    t = setup.thresholds
    vdd = setup.corner.vdd
    if output_edge == "rise":
        first, second = t.lower_rise, t.upper_rise
    else:
        first, second = t.upper_fall, t.lower_fall
    return {
        "v_input": f"{vdd * (t.input_rise if input_edge == 'rise' else t.input_fall) / 100:.9g}",
        "v_output": f"{vdd * (t.output_rise if output_edge == 'rise' else t.output_fall) / 100:.9g}",
        "v_first": f"{vdd * first / 100:.9g}", "v_second": f"{vdd * second / 100:.9g}",
    }


def _state_entries(setup, states, output_edge, points, window):
    """The common values of a deck that runs every (slew, load) point in each side state, and its entries.

    states are unate ArcSpecs of one related pin and pin, each with its side levels; the entries
    run state by state, point by point, in one ngspice process.
    """
    first = states[0]
    if any((arc.related, arc.pin) != (first.related, first.pin) for arc in states):
        raise WeromError(f"{setup.cell.name}: one deck takes the states of one arc, not {', '.join(arc.name for arc in states)}")
    common = setup.common() | {
        "related": first.related, "pin": first.pin, "output_edge": output_edge,
        "input": setup.node(first.related), "output": setup.node(first.pin),
        "side_inputs": "\n".join(f"vside_{setup.node(pin)} {setup.node(pin)} 0 0" for pin in setup.cell.inputs if pin != first.related),
    }
    entries = []
    for arc in states:
        levels = arc.levels(setup.cell)
        missing = set(setup.cell.inputs) - {arc.related} - set(levels)
        if missing:
            raise WeromError(f"{setup.cell.name} {arc.label}: no level for {', '.join(sorted(missing))}")
        input_edge = arc.input_edge(output_edge)
        side = "\n".join(f"alter vside_{setup.node(pin)} dc = {setup.corner.vdd * levels[pin]:g}" for pin in setup.cell.inputs if pin != arc.related)
        for slew, load in points:
            entry = setup.edge_point(slew, input_edge, window(slew, load), load)
            entries.append(entry | _thresholds(setup, input_edge, output_edge) | {"input_edge": input_edge, "side_levels": side})
    return common, entries


def arc_times_states(setup, states, output_edge, points, window, root, name):
    """[[(delay, transition)] per point] per state, in ps, from one ngspice process."""
    common, entries = _state_entries(setup, states, output_edge, points, window)
    deck = Template("arc").fill(common, entries)
    expected = [f"{kind}_{k}" for k in range(len(entries)) for kind in ("delay", "transition")]
    found = ngspice.run(deck, root, name, expected)
    results = []
    for k in range(len(entries)):
        transition = found[f"transition_{k}"] / setup.thresholds.derate / PS
        if transition <= 0:
            raise SimulationError(f"{name}: point {k} has a transition of {transition:g} ps; see {root}")
        results.append((found[f"delay_{k}"] / PS, transition))
    return [results[at * len(points):(at + 1) * len(points)] for at in range(len(states))]


def arc_times(setup, arc, output_edge, points, window, root, name):
    """[(delay, transition)] in ps at each (slew ps, load fF) point of one unate arc in one side state;
    window(slew, load) is the time after the ramp."""
    return arc_times_states(setup, [arc], output_edge, points, window, root, name)[0]


def arc_energies_states(setup, states, output_edge, points, window, root, name):
    """[[internal energy in fJ] per point] per state, from one ngspice process.

    An edge's energy is the mean of what the supply gives and what ground takes, times vdd, less
    leakage and the load's share. The input's coupling to the rails moves charge between the
    two edges, and the mean shares it fairly; over a rise and a fall the sum is the supply's
    energy less the load's CV^2 either way.

    The load's share is the charge through the load's zero-volt source times vdd / 2, which is
    half the load's CV^2 once the output has settled. It is integrated over the same time points
    as the rails' charges, so that the integration error of the load current cancels. At 500 fF
    the supply gives the load some 250 times the internal energy.
    """
    common, entries = _state_entries(setup, states, output_edge, points, window)
    deck = Template("energy").fill(common, entries)
    expected = [f"{kind}_{k}" for k in range(len(entries)) for kind in ("supply", "supply_end", "ground", "ground_end", "load")]
    found = ngspice.run(deck, root, name, expected)
    vdd = setup.corner.vdd
    results = []
    for k, entry in enumerate(entries):
        last = float(entry["t_last"])
        given = -(found[f"supply_{k}"] - found[f"supply_end_{k}"] * last)
        taken = found[f"ground_{k}"] - found[f"ground_end_{k}"] * last
        results.append(vdd * (given + taken - abs(found[f"load_{k}"])) / 2 / FF)
    return [results[at * len(points):(at + 1) * len(points)] for at in range(len(states))]


def arc_energies(setup, arc, output_edge, points, window, root, name):
    """[internal energy in fJ] at each (slew ps, load fF) point of one unate arc in one side state."""
    return arc_energies_states(setup, [arc], output_edge, points, window, root, name)[0]


def sensitising_levels(cell, pin):
    """Levels of the other inputs in the first side state that lets pin through to an output,
    so that the pin's charge includes the Miller charge of a switching output."""
    for output in cell.outputs:
        states = cell.side_states(pin, output)
        if states:
            return states[0]
    return {other: 0 for other in cell.inputs if other != pin}


def pin_capacitance(setup, pin, slew, load, window, root, name, levels=None):
    """(rise, fall) capacitance of an input pin in fF: the charge its source gives over the swing,
    with the other inputs at levels (default: the first state that lets the pin switch an output)."""
    levels = sensitising_levels(setup.cell, pin) if levels is None else levels
    return pin_capacitances(setup, pin, slew, load, window, root, name, [levels])[0]


def pin_capacitances(setup, pin, slew, load, window, root, name, states):
    """[(rise, fall) capacitance in fF] of an input pin with the other inputs at each of states, from one ngspice process."""
    others = [other for other in setup.cell.inputs if other != pin]
    for levels in states:
        if set(levels) != set(others):
            raise WeromError(f"{setup.cell.name} pin {pin}: side levels {levels} do not give every other input")
    common = setup.common() | {
        "pin": pin, "input": setup.node(pin),
        "side_inputs": "\n".join(f"vside_{setup.node(other)} {setup.node(other)} 0 0" for other in others),
        "output_loads": "\n".join(f"cload_{setup.node(out)} {setup.node(out)} 0 {load * FF:.12g}" for out in setup.cell.outputs),
    }
    entries = []
    for levels in states:
        side = "\n".join(f"alter vside_{setup.node(other)} dc = {setup.corner.vdd * levels[other]:g}" for other in others)
        entries += [setup.edge_point(slew, edge, window) | {"side_levels": side} for edge in ("rise", "fall")]
    deck = Template("capacitance").fill(common, entries)
    found = ngspice.run(deck, root, name, [f"{kind}_{k}" for k in range(len(entries)) for kind in ("charge", "standing")])
    values = []
    for k, entry in enumerate(entries):
        charge = found[f"charge_{k}"] - found[f"standing_{k}"] * float(entry["t_last"])
        values.append(abs(charge) / setup.corner.vdd / FF)
    return [(values[2 * at], values[2 * at + 1]) for at in range(len(states))]


def leakage(setup, states, root, name):
    """[leakage power in mW] drawn from the supply in each input state {pin: level}."""
    common = setup.common() | {
        "input_sources": "\n".join(f"vin_{setup.node(pin)} {setup.node(pin)} 0 0" for pin in setup.cell.inputs),
    }
    entries = [{"levels": "\n".join(f"alter vin_{setup.node(pin)} dc = {setup.corner.vdd * state[pin]:g}" for pin in setup.cell.inputs)}
               for state in states]
    deck = Template("leakage").fill(common, entries)
    found = ngspice.run(deck, root, name, [f"leakage_{k}" for k in range(len(states))])
    return [found[f"leakage_{k}"] * 1e3 for k in range(len(states))]
