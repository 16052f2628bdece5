"""Every net of the gcd fixture and every generated net, reduced at a few orders."""

import functools
import importlib
import importlib.util
import multiprocessing
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from werom.circuit import Capacitor, Circuit
from werom.reduce import reduce_net
from werom.spef import read_spef

TESTS = Path(__file__).parent
GCD = TESTS / "fixtures" / "gcd" / "gcd.spef"
NETS = TESTS / "cases" / "nets"
GENERATOR = TESTS / "cases" / "make_nets.py"

ORDERS = (2, 6, 12)
PIN_CAP = 2.0
WORKERS = 2

_spec = importlib.util.spec_from_file_location("make_nets", GENERATOR)
make_nets = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_nets)

# wide_range is refused on purpose: where 1e8 and 10 ohm meet, KCL holds only to round-off,
# and werom must say so with the condition named rather than return a model that is off by 2e-4
REFUSED = {
    "wide_range": r"^WeromError: net n_wide: .* \(.*condition of G( \+ s0 C)? about \S+\)$",
}


# reduction of one case


@functools.cache
def spef_of(path):
    return read_spef(path)


def circuit_of(path, net_name):
    spef = spef_of(path)
    net_name = net_name or spef.net_names()[0]
    net = spef.net(net_name)
    circuit, missing = spef.circuit(net_name, {sink.name: PIN_CAP for sink in net.sinks})
    assert missing == []
    return circuit


def merge_onto_driver(circuit):
    """The sink that is tied to the driver pin by a contact, moved onto the driver node."""
    sinks = set(circuit.sinks)
    contact = next(
        resistor
        for resistor in circuit.resistors
        if circuit.driver in (resistor.node1, resistor.node2) and {resistor.node1, resistor.node2} & sinks
    )
    sink = contact.node2 if contact.node1 == circuit.driver else contact.node1

    def moved(node):
        return circuit.driver if node == sink else node

    return Circuit(
        name=circuit.name,
        driver=circuit.driver,
        sinks=[moved(name) for name in circuit.sinks],
        resistors=[resistor for resistor in circuit.resistors if resistor is not contact],
        capacitors=[
            Capacitor(capacitor.name, moved(capacitor.node1), capacitor.node2 and moved(capacitor.node2), capacitor.value)
            for capacitor in circuit.capacitors
        ],
    )


def outcome(circuit, order):
    """'pass', or the error or the failed checks of one reduction."""
    try:
        model = reduce_net(circuit, order)
    except Exception as error:
        return f"{type(error).__name__}: {error}"

    problems = []
    for function in model.functions:
        if function.check is None:
            # a sink on the driver node or a lumped net has no Lanczos run to check
            if function.end != "lumped":
                problems.append(f"{function.name}: no moment check")
        elif not function.check.passed:
            problems.append(f"{function.name}: " + "; ".join(function.check.failures))
    return "; ".join(problems) or "pass"


def outcomes_of(task):
    """Outcomes of one net at each order, read once per worker."""
    path, net_name, merged, orders = task
    circuit = circuit_of(path, net_name)
    if merged:
        circuit = merge_onto_driver(circuit)
    return [outcome(circuit, order) for order in orders]


# cases


# Listed misses (signoff/pending). The round-off that decides them differs between processors,
# so the case may pass elsewhere, and the xfail is not strict.
MISSES = {
    ("gcd", "_018_", 12): "werom:miss:reduction:gcd-_018_-order12: at the capped order 9, T of Yhat has a second eigenvalue "
                          "near zero (3.4e-6 against the threshold 8.1e-10), an unstable pole the update cannot place",
}


def case(source, net_name, order, merged=False, label=None):
    label = label or net_name or source
    miss = MISSES.get((source, net_name, order))
    marks = [pytest.mark.xfail(strict=False, reason=miss)] if miss else []
    return pytest.param((source, net_name, order, merged), id=f"{label}-{order}", marks=marks)


GCD_CASES = [case("gcd", name, order) for name in read_spef(GCD).net_names() for order in ORDERS]

GENERATED_CASES = [case(name, None, order) for name in make_nets.COMMITTED + make_nets.EXTRA for order in ORDERS]
GENERATED_CASES += [case("sink_at_driver", None, order, merged=True, label="sink_merged_onto_driver") for order in ORDERS]

# started first, so that the two workers finish together
HEAVY = ("comb_2_ohm", "comb_2p2_ohm", "line_100000")


@pytest.fixture(scope="session")
def line_100000(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nets")
    subprocess.run([sys.executable, str(GENERATOR), "--case", "line_100000", "--out", str(folder)], check=True)
    return folder / "line_100000.spef"


@pytest.fixture(scope="session")
def outcomes(request):
    """Outcome of every selected case, computed on two worker processes."""
    keys = [
        item.callspec.params["key"]
        for item in request.session.items
        if "outcomes" in getattr(item, "fixturenames", ()) and "key" in getattr(getattr(item, "callspec", None), "params", {})
    ]

    def path(source):
        if source == "gcd":
            return str(GCD)
        if source == "line_100000":
            return str(request.getfixturevalue("line_100000"))
        return str(NETS / f"{source}.spef")

    # one task per net, so that each worker reads a file at most once
    orders = {}
    for source, net_name, order, merged in keys:
        orders.setdefault((source, net_name, merged), []).append(order)
    nets = sorted(orders, key=lambda net: net[0] not in HEAVY)
    tasks = [(path(source), net_name, merged, orders[source, net_name, merged]) for source, net_name, merged in nets]

    context = multiprocessing.get_context("forkserver")
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=context) as executor:
        results = list(executor.map(outcomes_of, tasks))

    found = {}
    for (source, net_name, merged), net_results in zip(nets, results):
        for order, result in zip(orders[source, net_name, merged], net_results):
            found[source, net_name, order, merged] = result
    return found


# tests


@pytest.mark.parametrize("key", GCD_CASES)
def test_gcd_net(outcomes, key):
    result = outcomes[key]
    assert result == "pass", result


@pytest.mark.parametrize("key", GENERATED_CASES)
def test_generated_net(outcomes, key):
    result = outcomes[key]
    if key[0] in REFUSED:
        assert re.search(REFUSED[key[0]], result), result
    else:
        assert result == "pass", result


def test_generated_files_match_their_script(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), "--out", str(tmp_path)], check=True)
    for name in make_nets.COMMITTED:
        assert (tmp_path / f"{name}.spef").read_text() == (NETS / f"{name}.spef").read_text(), name
    assert sorted(path.stem for path in NETS.glob("*.spef")) == sorted(make_nets.COMMITTED)


def test_gcd_has_every_net():
    spef = read_spef(GCD)
    assert len(spef.nets) == 430
    assert spef.header["*DESIGN"] == "gcd"
    assert len(GCD_CASES) == 430 * len(ORDERS)
