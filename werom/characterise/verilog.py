"""Verilog views of the characterised cells, with specify delays from their tables."""

from pathlib import Path

# The specify delays are the tables' entries at the kit's third slew and third load
# index (zero-based 2 and 2), a middling point that a simulation without SDF can use.
SPECIFY_SLEW_INDEX = 2
SPECIFY_LOAD_INDEX = 2


def specify_point(kit_index):
    """(slew ps, load fF) of the specify entry on the kit's index of that arc."""
    index_1, index_2 = kit_index
    return index_1[SPECIFY_SLEW_INDEX], index_2[SPECIFY_LOAD_INDEX]


def write(cell, spec, kit_index, path, header):
    """Write CELL.v: ports, the function as gate primitives, and (related => pin) = (rise, fall) in ns."""
    ports = [*spec.outputs, *spec.inputs]
    lines = [
        f"// {header}",
        f"// specify delays: cell_rise and cell_fall at the kit's slew index {SPECIFY_SLEW_INDEX + 1} and load index "
        f"{SPECIFY_LOAD_INDEX + 1} (one-based) of each arc, in ns",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(ports)});",
        *(f"  output {pin};" for pin in spec.outputs),
        *(f"  input {pin};" for pin in spec.inputs),
        "",
        *(f"  {gate}" for gate in spec.gates),
        "",
        "  specify",
    ]
    for arc in cell.arcs:
        slew, load = specify_point(kit_index[(arc.related, arc.pin)])
        rise = cell_value(arc, "cell_rise", slew, load)
        fall = cell_value(arc, "cell_fall", slew, load)
        lines.append(f"    // {arc.related} to {arc.pin} at {slew / 1e3:g} ns and {load / 1e3:g} pF")
        lines.append(f"    ({arc.related} => {arc.pin}) = ({rise / 1e3:.4f}, {fall / 1e3:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def cell_value(arc, kind, slew, load):
    return arc.tables[kind].at(slew, load)
