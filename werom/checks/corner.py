"""The libraries of one corner, as the ngspice checks read them."""

import shutil
from pathlib import Path

from werom.characterise import liberty
from werom.characterise.corners import corner as find_corner
from werom.errors import WeromError


def add_arguments(parser, corners):
    parser.add_argument("--corner", default="typ", choices=list(corners), help="corner (default typ)")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--liberty", action="append", default=[], metavar="LIB",
                        help="a library of the corner (repeatable; default: every OUT/lib/CORNER/*.lib)")


def corner_libraries(args, check_name):
    """(corner, [(path, library)]) for the --liberty files or OUT/lib/CORNER/*.lib; the check's old run folder is removed."""
    corner = find_corner(args.corner)
    if args.jobs < 1:
        raise WeromError("--jobs must be 1 or more")
    given = getattr(args, "liberty", None) or []
    if given:
        paths = [Path(path) for path in given]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise WeromError(f"no Liberty at {', '.join(missing)}")
    else:
        folder = Path(args.out) / "lib" / corner.name
        paths = sorted(folder.glob("*.lib"))
        if not paths:
            raise WeromError(f"no Liberty in {folder}; run werom characterise --corner {corner.name} first")
    root = Path(args.out) / check_name / corner.name
    if root.exists():
        shutil.rmtree(root)
    libraries = []
    for path in paths:
        library = liberty.read(path)
        if abs(library.voltage - corner.vdd) > 1e-9 or abs(library.temperature - corner.temp) > 1e-9:
            raise WeromError(f"{path} is for {library.voltage:g} V and {library.temperature:g} C, not corner {corner.name}")
        libraries.append((path, library))
    return corner, libraries
