"""werom check extraction: our SPEF against Magic's .ext file, the routed netlist and OpenRCX."""

import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

from werom import def_file, extract, spef, verilog_netlist
from werom.checks.pending import read_rows
from werom.errors import WeromError
from werom.tools.revision import revision

CAP_TOLERANCE = 1e-3
MEDIAN_RANGE = (0.9, 1.1)
NET_RANGE = (0.8, 1.25)
MEDIAN_MISS_KEY = "werom:miss:extraction-rcx-median"
SIZE_CLASS_FF = 2.0


def ext_totals(ext, layout, macros):
    """Substrate plus coupling of every DEF net in the .ext file, fF.

    Substrate is the net's node record with the adjustments of its merge records, and
    coupling is every cap record with one end on the net.
    """
    instances = extract.match_instances(ext, layout, macros)
    magic_names = {}
    for use_id, component in instances.items():
        magic_names[component] = use_id

    groups = extract._Groups()
    for first, second, _ in ext.merges:
        groups.union(first, second)
    root_net = {}
    for net in layout.signal_nets():
        # werom extract writes no unrouted net of one pin, so its caps count as grounded here too
        if len(net.connections) < 2 and not net.routed:
            continue
        for instance, pin in net.connections:
            name = pin if instance == "PIN" else f"{magic_names[instance]}/{pin}"
            root = groups.find(name)
            if root_net.setdefault(root, net.name) != net.name:
                raise WeromError(f"{ext.path}: nets {root_net[root]} and {net.name} share a node")

    totals = defaultdict(float)
    for name, (cap, _, _) in ext.nodes.items():
        if groups.find(name) in root_net:
            totals[root_net[groups.find(name)]] += cap
    for first, _, adjustment in ext.merges:
        if groups.find(first) in root_net:
            totals[root_net[groups.find(first)]] += adjustment
    for first, second, cap in ext.caps:
        net_a, net_b = root_net.get(groups.find(first)), root_net.get(groups.find(second))
        if net_a == net_b:
            continue
        for net in (net_a, net_b):
            if net is not None:
                totals[net] += cap
    return {net: value / 1000.0 for net, value in totals.items()}


def _plain(name):
    """A SPEF name without its escapes, as DEF and Verilog spell it."""
    return re.sub(r"\\(.)", r"\1", name)


def spef_totals(parsed):
    return {_plain(name): sum(element.value for element in net.capacitors) for name, net in parsed.nets.items()}


def compare_capacitance(written, expected, tolerance=CAP_TOLERANCE):
    """Problems where a written net total differs from the .ext total by more than tolerance."""
    problems = []
    for name in sorted(set(written) | set(expected)):
        if name not in written:
            problems.append(f"{name}: in the .ext file but not in the SPEF")
            continue
        if name not in expected:
            problems.append(f"{name}: in the SPEF but not in the .ext file")
            continue
        reference = expected[name]
        error = abs(written[name] - reference) / max(abs(reference), 1e-12)
        if error > tolerance:
            problems.append(f"{name}: {written[name]:.6g} fF written, {reference:.6g} fF in the .ext file ({100 * error:.3f}%)")
    return problems


def netlist_pins(module):
    """Net -> pins (instance:pin, or the port name) of a routed netlist, assigns joined."""
    groups = extract._Groups()
    for left, right in module.assigns:
        groups.union(left, right)
    pins = defaultdict(set)
    for instance in module.instances.values():
        for pin, net in instance.pins.items():
            if net is not None:
                pins[groups.find(net)].add(f"{instance.name}:{pin}")
    for port in module.ports:
        pins[groups.find(port)].add(port)
    return {net: members for net, members in pins.items() if len(members) > 1}


def spef_pins(parsed):
    return {_plain(name): {_plain(pin.name) for pin in net.pins} for name, net in parsed.nets.items()}


def compare_pins(written, routed):
    """Problems where the pins of a SPEF net differ from the routed netlist's."""
    problems = []
    by_pins = {frozenset(pins): net for net, pins in routed.items()}
    for name in sorted(written):
        pins = written[name]
        if name in routed and routed[name] == pins:
            continue
        if frozenset(pins) in by_pins:
            continue
        reference = routed.get(name, set())
        extra = sorted(pins - reference)
        missing = sorted(reference - pins)
        problems.append(f"{name}: pins differ from the routed netlist (extra {' '.join(extra) or 'none'}, missing {' '.join(missing) or 'none'})")
    covered = {frozenset(pins) for pins in written.values()}
    for name in sorted(routed):
        if frozenset(routed[name]) not in covered and name not in written:
            problems.append(f"{name}: a net of the routed netlist with {len(routed[name])} pins is not in the SPEF")
    return problems


def rcx_ratios(ours, rcx):
    """Net -> ours / OpenRCX for the nets in both; a net in one file only is an error."""
    only = sorted(set(ours) ^ set(rcx))
    if only:
        raise WeromError(f"nets in only one of the two SPEF files: {' '.join(only[:10])}")
    ratios = {}
    for name in sorted(ours):
        if rcx[name] <= 0:
            raise WeromError(f"{name}: OpenRCX gives {rcx[name]} fF")
        ratios[name] = ours[name] / rcx[name]
    return ratios


def outliers(ratios, low=NET_RANGE[0], high=NET_RANGE[1]):
    return {name: ratio for name, ratio in ratios.items() if not low <= ratio <= high}


def report_text(ratios, ours, rcx, command):
    median = statistics.median(ratios.values())
    lines = [
        "Net capacitance of werom's Magic SPEF against OpenRCX on the same routed layout",
        "",
        f"Made by: {command}",
        f"Commit: {revision()}",
        "",
        f"Nets compared: {len(ratios)}",
        f"Median ratio (werom / OpenRCX): {median:.3f}, limit {MEDIAN_RANGE[0]} to {MEDIAN_RANGE[1]}",
        f"Lowest ratio: {min(ratios.values()):.3f} ({min(ratios, key=ratios.get)})",
        f"Highest ratio: {max(ratios.values()):.3f} ({max(ratios, key=ratios.get)})",
    ]
    for label, members in (("under", [name for name in ratios if rcx[name] < SIZE_CLASS_FF]),
                           ("at or over", [name for name in ratios if rcx[name] >= SIZE_CLASS_FF])):
        if members:
            lines.append(f"Median ratio of the {len(members)} nets {label} {SIZE_CLASS_FF:g} fF in OpenRCX: "
                         f"{statistics.median(ratios[name] for name in members):.3f} (for information)")
    lines += [
        "",
        f"Nets outside {NET_RANGE[0]} to {NET_RANGE[1]}:",
        "",
        f"{'net':<28} {'werom fF':>10} {'OpenRCX fF':>11} {'ratio':>7}",
    ]
    for name, ratio in sorted(outliers(ratios).items(), key=lambda item: item[1]):
        lines.append(f"{name:<28} {ours[name]:>10.3f} {rcx[name]:>11.3f} {ratio:>7.3f}")
    return "\n".join(lines) + "\n", median


def run(args):
    layout = def_file.read_def(args.def_path)
    macros = def_file.read_lef(args.lef)
    ext = extract.read_ext(args.ext)
    parsed = spef.read_spef(args.spef)
    modules = verilog_netlist.read_netlist(args.verilog)
    if layout.design not in modules:
        raise WeromError(f"{args.verilog}: no module {layout.design}")

    failures = 0
    written = spef_totals(parsed)
    problems = compare_capacitance(written, ext_totals(ext, layout, macros))
    for problem in problems:
        print(f"capacitance: {problem}", file=sys.stderr)
    print(f"capacitance: {len(written)} nets against substrate plus coupling of {args.ext}, {len(problems)} differ by more than {100 * CAP_TOLERANCE:g}%")
    failures += len(problems)

    problems = compare_pins(spef_pins(parsed), netlist_pins(modules[layout.design]))
    for problem in problems:
        print(f"pins: {problem}", file=sys.stderr)
    print(f"pins: {len(written)} nets against {args.verilog}, {len(problems)} differ")
    failures += len(problems)

    rcx = spef.read_spef(args.rcx)
    rcx_totals = {name: net.total_capacitance for name, net in rcx.nets.items()}
    ours = {name: parsed.nets[name].total_capacitance for name in parsed.nets}
    ratios = rcx_ratios(ours, rcx_totals)
    command = (f"werom check extraction --spef {args.spef} --def {args.def_path} --ext {args.ext} "
               + " ".join(f"--lef {path}" for path in args.lef)
               + f" --verilog {args.verilog} --rcx {args.rcx} --report {args.report} --pending {args.pending}")
    text, median = report_text(ratios, ours, rcx_totals, command)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    listed = {key for _, key, _ in read_rows(args.pending)}
    in_range = MEDIAN_RANGE[0] <= median <= MEDIAN_RANGE[1]
    verdict = f"{'within' if in_range else 'outside'} {MEDIAN_RANGE[0]} to {MEDIAN_RANGE[1]}"
    if not in_range and MEDIAN_MISS_KEY in listed:
        verdict += f" (listed in {args.pending})"
    print(f"OpenRCX: median ratio {median:.3f} over {len(ratios)} nets, {verdict}; "
          f"{len(outliers(ratios))} nets outside {NET_RANGE[0]} to {NET_RANGE[1]}, listed in {args.report}")
    if not in_range and MEDIAN_MISS_KEY not in listed:
        failures += 1
    if in_range and MEDIAN_MISS_KEY in listed:
        print(f"OpenRCX: {args.pending} lists {MEDIAN_MISS_KEY} but the median is met; remove the row", file=sys.stderr)
        failures += 1
    return 1 if failures else 0


def register(checks):
    parser = checks.add_parser("extraction", help="our SPEF against the .ext file, the routed netlist and OpenRCX")
    parser.add_argument("--spef", required=True, help="SPEF written by werom extract")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--ext", required=True, help="the top cell's .ext file")
    parser.add_argument("--lef", action="append", required=True, help="cell LEF (repeatable)")
    parser.add_argument("--verilog", required=True, help="routed netlist")
    parser.add_argument("--rcx", required=True, help="OpenRCX SPEF of the same flow run")
    parser.add_argument("--report", required=True, help="short report of the OpenRCX comparison")
    parser.add_argument("--pending", default="signoff/pending", help="file of open items, for a listed median miss (default signoff/pending)")
    parser.set_defaults(handler=run)
