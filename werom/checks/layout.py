"""werom check layout: the routed layout keeps its source netlist exactly."""

import sys
from dataclasses import dataclass, field

from werom.def_file import read_def
from werom.errors import WeromError
from werom.verilog_netlist import read_netlist

PHYSICAL_ONLY = ("antenna", "fill", "decap", "tap")

# names shown on one line of the report
SHOWN = 8


@dataclass
class Finding:
    kind: str
    items: list[str] = field(default_factory=list)
    failing: bool = True


@dataclass(frozen=True)
class Net:
    names: frozenset
    terminals: frozenset

    def label(self):
        return "=".join(sorted(self.names))


def top_module(modules, top, path):
    if top is None:
        if len(modules) != 1:
            raise WeromError(f"{path}: holds modules {', '.join(sorted(modules))}; name the top with --top")
        return next(iter(modules.values()))
    if top not in modules:
        raise WeromError(f"{path}: no module {top}")
    return modules[top]


def terminal_text(terminal):
    instance, pin = terminal
    return f"port {pin}" if instance == "" else f"{instance}/{pin}"


def nets_of(module):
    """The nets of a module as sets of terminals, with nets joined by assign merged."""
    parent = {}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for left, right in module.assigns:
        parent[root(left)] = root(right)

    # a port is a terminal of the net of its own name
    terminals = {}
    for port in module.ports:
        terminals.setdefault(root(port), set()).add(("", port))
    for instance in module.instances.values():
        for pin, net in instance.pins.items():
            if net is not None:
                terminals.setdefault(root(net), set()).add((instance.name, pin))

    names = {}
    for name in parent.keys() | terminals.keys():
        names.setdefault(root(name), set()).add(name)
    return [Net(frozenset(names[key]), frozenset(found)) for key, found in terminals.items()]


def compare_instances(source, routed):
    only_source = sorted(source.instances.keys() - routed.instances.keys())
    only_routed = sorted(routed.instances.keys() - source.instances.keys())
    both = sorted(source.instances.keys() & routed.instances.keys())
    resized = []
    one_side = []
    for name in both:
        before, after = source.instances[name], routed.instances[name]
        if before.cell != after.cell:
            resized.append(f"{name} {before.cell} -> {after.cell}")
        for pin in sorted(before.pins.keys() | after.pins.keys()):
            net_before, net_after = before.pins.get(pin), after.pins.get(pin)
            if net_before is not None and net_after is None:
                one_side.append(f"{name}/{pin} on {net_before} in the source, open in the routed netlist")
            elif net_before is None and net_after is not None:
                one_side.append(f"{name}/{pin} open in the source, on {net_after} in the routed netlist")
    return [
        Finding("instances only in the source", [f"{name} ({source.instances[name].cell})" for name in only_source]),
        Finding("instances only in the routed netlist", [f"{name} ({routed.instances[name].cell})" for name in only_routed]),
        Finding("cells changed", resized),
        Finding("pins connected on one side only", one_side),
    ]


def compare_ports(source, routed):
    turned = [
        f"{port} {direction} -> {routed.ports[port]}"
        for port, direction in source.ports.items()
        if port in routed.ports and routed.ports[port] != direction
    ]
    return [
        Finding("ports only in the source", [f"{port} ({source.ports[port]})" for port in source.ports if port not in routed.ports]),
        Finding("ports only in the routed netlist", [f"{port} ({routed.ports[port]})" for port in routed.ports if port not in source.ports]),
        Finding("port directions changed", turned),
    ]


def compare_nets(source, routed):
    """Nets whose pins are grouped differently, and nets that only changed their name.

    Only terminals connected on both sides are compared, because added or
    removed instances and open pins are reported on their own. Source and
    routed nets that share terminals are gathered into one group, so a swap
    of two loads is one finding and not two.
    """
    source_net_of = {terminal: net for net in nets_of(source) for terminal in net.terminals}
    routed_net_of = {terminal: net for net in nets_of(routed) for terminal in net.terminals}
    common = source_net_of.keys() & routed_net_of.keys()

    def shown(nets):
        return ", ".join(
            f"{net.label()} {{{' '.join(terminal_text(terminal) for terminal in sorted(net.terminals & common))}}}"
            for net in sorted(nets, key=Net.label)
        )

    regrouped = []
    renamed = []
    done = set()
    for terminal in sorted(common):
        if source_net_of[terminal] in done:
            continue
        sources, routeds = {source_net_of[terminal]}, set()
        waiting = [source_net_of[terminal]]
        while waiting:
            for shared in waiting.pop().terminals & common:
                partner = routed_net_of[shared]
                if partner in routeds:
                    continue
                routeds.add(partner)
                for back in partner.terminals & common:
                    if source_net_of[back] not in sources:
                        sources.add(source_net_of[back])
                        waiting.append(source_net_of[back])
        done |= sources

        if len(sources) == 1 and len(routeds) == 1:
            (before,), (after,) = sources, routeds
            if before.names != after.names:
                renamed.append(f"{before.label()} -> {after.label()}")
        else:
            regrouped.append(f"source {shown(sources)} routed as {shown(routeds)}")
    return [
        Finding("nets connected differently", sorted(regrouped)),
        Finding("nets renamed with the same pins", sorted(renamed), failing=False),
    ]


def physical_kind(master):
    lowered = master.lower()
    for kind in PHYSICAL_ONLY:
        if kind in lowered:
            return kind
    return None


def compare_layout(source, layout):
    components = layout.components
    extra = sorted(name for name in components if name not in source.instances)
    physical = []
    for name in sorted(components):
        kind = physical_kind(components[name].master)
        if kind:
            physical.append(f"{name} {components[name].master} ({kind})")
    changed = [
        f"{name} {source.instances[name].cell} -> {components[name].master}"
        for name in sorted(components)
        if name in source.instances and components[name].master != source.instances[name].cell
    ]
    design = [] if layout.design == source.name else [f"DEF design {layout.design}, source top {source.name}"]
    return [
        Finding("DEF of another design", design),
        Finding("DEF components not in the source", [f"{name} ({components[name].master})" for name in extra]),
        Finding("source instances missing from the DEF", [f"{name} ({source.instances[name].cell})" for name in sorted(source.instances) if name not in components]),
        Finding("DEF masters other than the source cell", changed),
        Finding("DEF components of physical-only cells", physical),
    ]


def compare(source, routed, layout):
    """Every finding of a source module against the routed module and its DEF."""
    return (
        compare_ports(source, routed)
        + compare_instances(source, routed)
        + compare_nets(source, routed)
        + compare_layout(source, layout)
    )


def line_of(finding):
    items = finding.items[:SHOWN]
    more = len(finding.items) - len(items)
    text = "; ".join(items) + (f" and {more} more" if more else "")
    tag = "MISS" if finding.failing else "note"
    return f"{tag} {finding.kind} ({len(finding.items)}): {text}"


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def run(args):
    source = top_module(read_netlist(args.source), args.top, args.source)
    routed = top_module(read_netlist(args.routed), source.name, args.routed)
    layout = read_def(args.layout)

    findings = [finding for finding in compare(source, routed, layout) if finding.items]
    failures = 0
    for finding in findings:
        if finding.failing:
            failures += len(finding.items)
            print(line_of(finding), file=sys.stderr)
        else:
            print(line_of(finding))

    if failures:
        kinds = sum(1 for finding in findings if finding.failing)
        print(f"FAIL {source.name}: {counted(failures, 'difference')} of {counted(kinds, 'kind')} "
              f"in {args.routed} and {args.layout} against {args.source}")
        return 1
    print(f"pass {source.name}: {len(routed.instances)} instances, {len(nets_of(routed))} nets and {len(routed.ports)} ports "
          f"as in {args.source}, {len(layout.components)} DEF components, none physical-only")
    return 0


def register(checks):
    parser = checks.add_parser("layout", help="fail when the routed netlist or DEF differs from the source netlist")
    parser.add_argument("--source", required=True, help="structural netlist the flow was given")
    parser.add_argument("--routed", required=True, help="routed netlist written by the flow")
    parser.add_argument("--def", dest="layout", required=True, help="routed DEF written by the flow")
    parser.add_argument("--top", help="top module, needed when the source holds several")
    parser.set_defaults(handler=run)
