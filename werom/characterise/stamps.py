"""Digests of what each characterised cell was built from, and werom check stamps.

The libraries are committed and CI rebuilds only a sample of them, so a change to a cell's
description, a deck or the characterisation code would otherwise pass CI with stale tables.
"""

import hashlib
import json
import subprocess
from pathlib import Path

from werom.characterise import kit, liberty
from werom.characterise.cells import cell as find_cell
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.errors import WeromError
from werom.tools import ngspice

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [f"werom/characterise/{name}.py" for name in ("cells", "corners", "decks", "grid", "kit", "liberty", "runner")]
TEMPLATES = [f"decks/{name}.sp.tmpl" for name in ("arc", "energy", "capacitance", "leakage")]


def stamps_path(library_path):
    return Path(library_path).with_suffix(".stamps.json")


def ngspice_version():
    try:
        done = subprocess.run([ngspice.EXECUTABLE, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WeromError(f"cannot ask ngspice for its version: {error}") from None
    found = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if not found:
        raise WeromError(f"ngspice -v printed no version: {done.stdout[:200]!r}")
    return found[0]


def _files(paths):
    digest = hashlib.sha256()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise WeromError(f"no file {path} to stamp")
        digest.update(str(path.name).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def kit_digest(corner):
    """Digest of the kit's model files and OSDI libraries and of its Liberty of the corner."""
    models = ngspice.models_file().parent
    osdi = models.parent / "osdi"
    paths = sorted(models.glob("*.lib")) + sorted(osdi.glob("*.osdi")) + [kit.liberty_path(corner)]
    return _files(paths)


def digest(cell_name, corner, netlist, common):
    """Digest of one cell at one corner: its description, its netlist and what every cell shares."""
    parts = [repr(find_cell(cell_name)), repr(corner), common, _files([netlist])]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()[:16]


def common_digest(corner):
    return "\n".join([_files([ROOT / path for path in SOURCES + TEMPLATES]), kit_digest(corner), ngspice_version()])


def stamp(names, corner, netlist_of):
    """{cell: digest} for the cells of one corner; netlist_of(name) is the extracted netlist."""
    common = common_digest(corner)
    return {name: digest(name, corner, netlist_of(name), common) for name in names}


def write(path, corner, stamps):
    Path(path).write_text(json.dumps({"corner": corner.name, "cells": stamps}, indent=1, sort_keys=True) + "\n")


def read(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        cells = data["cells"]
        if not isinstance(cells, dict) or not all(isinstance(value, str) for value in cells.values()):
            raise ValueError("cells must map names to digests")
        return data["corner"], cells
    except FileNotFoundError:
        raise WeromError(f"no stamps at {path}; the library was not written by werom characterise") from None
    except (ValueError, KeyError, TypeError) as error:
        raise WeromError(f"{path} is not a record of stamps: {error}") from None


def register(check_subparsers):
    parser = check_subparsers.add_parser("stamps", help="each committed cell was built from the tree as it is")
    parser.add_argument("--corner", default="typ", choices=list(CORNERS), help="corner (default typ)")
    parser.add_argument("--liberty", required=True, help="a library that werom characterise wrote, with its stamps beside it")
    parser.add_argument("--out", default="build", help="build folder with the extracted netlists (default build)")
    parser.set_defaults(handler=run)


def stale(library_path, corner, netlist_of):
    """[(cell, reason)] of the cells whose stamp differs from the tree, or that have none."""
    library = liberty.read(library_path)
    stamped_corner, recorded = read(stamps_path(library_path))
    if stamped_corner != corner.name:
        return [("*", f"the stamps are of corner {stamped_corner}")]
    names = [found.name for found in library.cells]
    found = stamp(names, corner, netlist_of)
    problems = [(name, "no stamp") for name in names if name not in recorded]
    problems += [(name, "stamped but not in the library") for name in recorded if name not in names]
    problems += [(name, "built from another tree") for name in names if name in recorded and recorded[name] != found[name]]
    return problems


def run(args):
    from werom.characterise.runner import netlist_path

    corner = find_corner(args.corner)
    problems = stale(args.liberty, corner, lambda name: netlist_path(args.out, name))
    for name, reason in problems:
        print(f"werom: {args.liberty}: {name}: {reason}; run make lib")
    if problems:
        return 1
    print(f"werom: {args.liberty}: every cell was built from this tree")
    return 0
