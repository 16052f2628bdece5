"""What we take from the kit: index ranges, thresholds and units from its Liberty, and cell areas from its LEF."""

import re
from dataclasses import dataclass
from pathlib import Path

from werom.characterise import liberty
from werom.errors import WeromError
from werom.tools.ngspice import kit_root


@dataclass
class KitCell:
    """Index values of the kit's delay tables for one cell, in ps and fF, by (related pin, pin).

    Its energy tables take the index of their template, which is the same as the delay tables'.
    """

    name: str
    delay_index: dict


def stdcell_folder():
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


def liberty_path(corner):
    return stdcell_folder() / "lib" / corner.kit_liberty


def _cell_block(text, name, source):
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not match:
        raise WeromError(f"{source} has no cell {name}")
    depth, at = 0, match.end() - 1
    for at in range(match.end() - 1, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():at + 1]
    raise WeromError(f"{source}: cell {name} is not closed")


def read_liberty(corner, names):
    """(thresholds, {name: KitCell}) from the kit's Liberty of the corner."""
    path = liberty_path(corner)
    if not path.is_file():
        raise WeromError(f"no kit Liberty at {path}")
    text = path.read_text(errors="replace")
    source = str(path)
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    header = liberty.parse(text[:first_cell.start() if first_cell else len(text)] + "\n}", source)[0]
    time, load, _ = liberty.header_units(header, source)
    thresholds = liberty.Thresholds.from_group(header, source)
    found = {}
    for name in names:
        group = liberty.parse(_cell_block(text, name, source), source)[0]
        delay_index = {}
        for pin in group.all("pin"):
            for timing in pin.all("timing"):
                table = timing.first("cell_rise") or timing.first("cell_fall")
                if table is not None:
                    found_table = liberty.read_table(table, source, time, load, time)
                    delay_index.setdefault((timing.attributes.get("related_pin"), pin.name), (found_table.index_1, found_table.index_2))
        found[name] = KitCell(name, delay_index)
    return thresholds, found


def area(name):
    """The cell's area in square micrometres from the kit's LEF SIZE."""
    path = stdcell_folder() / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise WeromError(f"no kit LEF at {path}")
    text = path.read_text(errors="replace")
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise WeromError(f"{path} has no SIZE for {name}")
    return float(size[1]) * float(size[2])


def netlist_ports(path, name):
    """The ports of the cell's .subckt line, in order."""
    path = Path(path)
    if not path.is_file():
        raise WeromError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise WeromError(f"{path} has no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]
