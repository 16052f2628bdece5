"""ngspice in batch mode on the IHP SG13G2 models, one run folder a worker."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from werom.errors import SimulationError

KIT = "ihp-sg13g2"
EXECUTABLE = "ngspice"
TIMEOUT_S = 1200

# a log line that voids the whole run
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b)|\berror:|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such (vector|variable|command|device)|unable to open|could not find|unknown (model|subckt|device)|"
    r"not available or has zero length|undefined parameter|too (few|many) parameters|"
    r"is not a valid .* line|doAnalyses:",
    re.IGNORECASE,
)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!", re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def models_file():
    return kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def worker_folder(root):
    """The run folder of this process under root, made on first use."""
    folder = Path(root) / "ngspice" / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not (folder / ".spiceinit").exists():
        if not spiceinit.is_file():
            raise SimulationError(f"the kit has no {spiceinit}; is PDK_ROOT set?")
        shutil.copyfile(spiceinit, folder / ".spiceinit")
    return folder


def _unresolved(lines):
    """The log's lines less each singular-matrix warning of an operating point that gmin or source
    stepping then solved: a receiver whose stack node sits between two gates tied to one rail
    starts singular (sg13g2_nand3_1 with A and B high), and stepping finds its point."""
    kept = []
    for at, line in enumerate(lines):
        if "singular matrix" in line.lower():
            following = lines[at + 1:at + 6]
            if any(re.search(r"(gmin|source) stepping completed", item, re.IGNORECASE) for item in following):
                continue
        kept.append(line)
    return kept


def check_log(text, returncode, where):
    """Raise on a failed run, a failed measure or an error line anywhere in the log."""
    failed = [match[1] for match in map(FAILED_MEASURE.match, text.splitlines()) if match]
    if failed:
        shown = ", ".join(failed[:5]) + (f" and {len(failed) - 5} more" if len(failed) > 5 else "")
        raise SimulationError(f"ngspice measure failed ({shown}); see {where}")
    errors = [line.strip() for line in _unresolved(text.splitlines()) if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0][:200]}; see {where}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with code {returncode}; see {where}")


def parse_values(text, expected, where):
    """{name: value} for every expected name, each printed exactly once as a finite number."""
    found = {}
    wanted = set(expected)
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"ngspice printed {name} as {match[2]!r}; see {where}") from None
        if not math.isfinite(value):
            raise SimulationError(f"ngspice printed {name} = {match[2]}; see {where}")
        if name in found and found[name] != value:
            raise SimulationError(f"ngspice printed {name} twice with different values; see {where}")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise SimulationError(f"ngspice printed no value for {shown}; see {where}")
    return found


def run(deck, root, name, expected, timeout=TIMEOUT_S):
    """Run one deck in this worker's folder and return the expected values by name."""
    folder = worker_folder(root)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))
    try:
        done = subprocess.run([EXECUTABLE, "-b", deck_path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError(f"{EXECUTABLE} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck_path}") from None
    text = done.stdout + "\n" + done.stderr
    log_path.write_text(text)
    check_log(text, done.returncode, log_path)
    return parse_values(text, [name.lower() for name in expected], log_path)
