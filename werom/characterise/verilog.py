"""Verilog views of the characterised cells, with specify delays from their tables."""

import re
from pathlib import Path

from werom.characterise.cells import sdf_cond_text
from werom.errors import WeromError

# The specify delays are the tables' entries at the kit's third slew and third load
# index (zero-based 2 and 2), a middling point that a simulation without SDF can use.
SPECIFY_SLEW_INDEX = 2
SPECIFY_LOAD_INDEX = 2


def specify_point(kit_index, where="arc"):
    """(slew ps, load fF) of the specify entry on the kit's index of that arc."""
    index_1, index_2 = kit_index
    if len(index_1) <= SPECIFY_SLEW_INDEX or len(index_2) <= SPECIFY_LOAD_INDEX:
        raise WeromError(f"{where}: the kit's index has {len(index_1)} slews and {len(index_2)} loads, "
                         f"too few for entry {SPECIFY_SLEW_INDEX + 1}, {SPECIFY_LOAD_INDEX + 1}")
    return index_1[SPECIFY_SLEW_INDEX], index_2[SPECIFY_LOAD_INDEX]


def internal_wires(spec):
    """Nets of the gate primitives that are not ports, in order of appearance."""
    ports = {*spec.inputs, *spec.outputs}
    wires = []
    for gate in spec.gates:
        terminals = re.search(r"\((.*)\)", gate)
        for name in re.findall(r"[A-Za-z_]\w*", terminals[1] if terminals else ""):
            if name not in ports and name not in wires:
                wires.append(name)
    return wires


def write(cell, spec, kit_index, path, header):
    """Write CELL.v: ports, the function as gate primitives, and (related => pin) = (rise, fall) in ns."""
    ports = [*spec.outputs, *spec.inputs]
    wires = internal_wires(spec)
    lines = [
        f"// {header}",
        f"// specify delays: cell_rise and cell_fall at the kit's slew index {SPECIFY_SLEW_INDEX + 1} and load index "
        f"{SPECIFY_LOAD_INDEX + 1} (one-based) of each arc, in ns",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        *(f"  output {pin};" for pin in spec.outputs),
        *(f"  input {pin};" for pin in spec.inputs),
        *([f"  wire {', '.join(wires)};"] if wires else []),
        "",
        *(f"  {gate}" for gate in spec.gates),
        "",
        "  specify",
    ]

    # Verilog wants an ifnone path to stand beside conditional paths of the same pins, so a pin with one state gets a plain path
    conditional = {(arc.related, arc.pin) for arc in cell.arcs if arc.when}
    for arc in cell.arcs:
        where = f"{cell.name} {arc.label}"
        if (arc.related, arc.pin) not in kit_index:
            raise WeromError(f"{where}: the kit has no delay table of {arc.related} to {arc.pin} to take the specify point from")
        slew, load = specify_point(kit_index[(arc.related, arc.pin)], where)
        rise = cell_value(arc, "cell_rise", slew, load, where)
        fall = cell_value(arc, "cell_fall", slew, load, where)
        if arc.when:
            condition = f"if ({sdf_cond_text(dict(arc.when))}) "
        elif (arc.related, arc.pin) in conditional:
            condition = "ifnone "
        else:
            condition = ""
        lines.append(f"    // {arc.label} at {slew / 1e3:g} ns and {load / 1e3:g} pF")
        lines.append(f"    {condition}({arc.related} => {arc.pin}) = ({rise / 1e3:.4f}, {fall / 1e3:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def cell_value(arc, kind, slew, load, where="arc"):
    if kind not in arc.tables:
        raise WeromError(f"{where}: no {kind} table for the specify delay")
    return arc.tables[kind].at(slew, load)
