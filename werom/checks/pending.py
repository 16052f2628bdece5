"""werom check pending: the list of unmet figures holds no accuracy gate."""

import re
import sys
from pathlib import Path

from werom.errors import WeromError

# the gates themselves; a part that misses one is listed by its own name instead
GATE_KEYS = [
    (re.compile(r"^[^:]+:reference(:|$)"), "the kit median of signoff's reference check"),
    (re.compile(r"^[^:]+:arcs(:|$)"), "signoff's arcs check"),
    (re.compile(r"^werom:check:(tables|steps|sdf|paths|playback)(:|$)"), "one of werom's accuracy checks"),
]
BUILT_CHECKS = {"tables", "pending", "yosys", "power", "sta", "layout", "extraction", "steps", "stamps"}
KEY = re.compile(r"^[A-Za-z0-9_.*\-]+(:[^\s]+)*$")


def read_rows(path):
    """Rows of a pending file as (line number, key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise WeromError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise WeromError(f"{path}:{number}: row {parts[0]!r} has no reason")
        if not KEY.match(parts[0]) or ":" not in parts[0]:
            raise WeromError(f"{path}:{number}: cannot read the key {parts[0]!r}")
        rows.append((number, parts[0], parts[1].strip()))
    return rows


def gate_problems(rows, built_checks=BUILT_CHECKS):
    problems = []
    for number, key, _ in rows:
        for pattern, what in GATE_KEYS:
            if pattern.search(key):
                problems.append(f"line {number}: {key} names {what}, which may never be pending")
        match = re.match(r"^werom:unbuilt:check-(\w+)$", key)
        if match and match.group(1) in built_checks:
            problems.append(f"line {number}: {key} lists a check that is built, so it may not stand as unbuilt")
    return problems


def run(args):
    rows = read_rows(args.pending)
    problems = gate_problems(rows)
    for problem in problems:
        print(f"{args.pending}: {problem}", file=sys.stderr)
    print(f"{args.pending}: {len(rows)} rows, {len(problems)} name an accuracy gate")
    return 1 if problems else 0


def register(checks):
    parser = checks.add_parser("pending", help="fail when signoff/pending names an accuracy gate")
    parser.add_argument("pending", nargs="?", default="signoff/pending", help="file of open items (default signoff/pending)")
    parser.set_defaults(handler=run)
